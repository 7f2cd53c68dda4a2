* Texora trim drivers

.subckt tx_trimdrv VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0

* bit 4: tgb4 inverted, tg4 restored
XMP4A tgb4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u    ; long L keeps leakage low, static levels only
XMN4A tgb4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u    ; long L keeps leakage low, static levels only
XMP4B tg4 tgb4 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN4B tg4 tgb4 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* bit 3: tgb3 inverted, tg3 restored
XMP3A tgb3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN3A tgb3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMP3B tg3 tgb3 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN3B tg3 tgb3 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* bit 2: tgb2 inverted, tg2 restored
XMP2A tgb2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN2A tgb2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMP2B tg2 tgb2 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN2B tg2 tgb2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* bit 1: tgb1 inverted, tg1 restored
XMP1A tgb1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN1A tgb1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMP1B tg1 tgb1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN1B tg1 tgb1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* bit 0: tgb0 inverted, tg0 restored
XMP0A tgb0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN0A tgb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMP0B tg0 tgb0 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMN0B tg0 tgb0 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wire loads
XCP4A tgb4 VSS cparasitic c=2f
XCP4B tg4 VSS cparasitic c=2f
XCP3A tgb3 VSS cparasitic c=2f
XCP3B tg3 VSS cparasitic c=2f
XCP2A tgb2 VSS cparasitic c=2f
XCP2B tg2 VSS cparasitic c=2f
XCP1A tgb1 VSS cparasitic c=2f
XCP1B tg1 VSS cparasitic c=2f
XCP0A tgb0 VSS cparasitic c=2f
XCP0B tg0 VSS cparasitic c=2f
.ends tx_trimdrv
