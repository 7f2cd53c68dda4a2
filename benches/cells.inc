* Texora cells for the macro benches
.include cells/tx_core.sp
.include cells/tx_mirror.sp
.include cells/tx_ota.sp
.include cells/tx_startup.sp
.include cells/tx_trimdrv.sp
.include cells/tx_buf.sp
.include cells/texora.sp
