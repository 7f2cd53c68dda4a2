* Texora trim drivers

.subckt tx_trimdrv VDD VSS vtrim hold TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0

* Each bit drives its pass gate tgk and bypass gate tgbk from two cross-coupled NOR
* gates. A gate can only rise, turning its switch off, once the other gate has fallen
* and turned its own switch on, so R0 is never open while the code changes. Both
* edges are kept near a nanosecond. The charge that one switch gate pushes into R0 is
* only taken back when the other gate moves, and slower edges let VREF follow it.

* quiet rail for the switch gates
* The off switches' gates couple into R0 through their overlap and gate-bulk
* capacitance, so a gate level that carries the supply ripple moves VREF. Half a leg
* current into an rppd load gives a rail of about 1.23 VBG that follows the core, not
* the supply. At -40 C it sits 13 mV below the top of R0 (vb), so the off switches stay off
* through their threshold alone there; at 85 C it is 160 mV above. The NOR gates' pull-ups
* sit on the rail, their pull-downs and the input inverters are driven at VDD.
XRQ vtrim VSS VSS rppd w=0.5u l=1040u b=0                                                  ; 535 kohm, ratio-matched to R3
XCQ vtrim VSS cap_cmim w=58u l=58u                                                          ; 5 pF holds the rail above 0.5 V while five switch gates are charged from it

* Pull the rail to VDD while the start-up holds, so that the off switches are off
* while the core's current, and with it the rail, is still rising.
XMRU vtrim hold VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u      ; off once flag is high

* bit 4: tg4 = NOR(trimb4, tgb4), tgb4 = NOR(TRIM4, tg4)
XMI4P trimb4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; input inverter, drives one NOR input
XMI4N trimb4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as XMI4P
XMG4PA pg4 trimb4 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; series pull-up at twice the NMOS width, so the rise is about as fast as the fall
XMG4PB tg4 tgb4 pg4 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; conducts only once tgb4 is low
XMG4NA tg4 trimb4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; pulls the 320 um switch gate down in under a nanosecond
XMG4NB tg4 tgb4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; holds tg4 low against the pull-up until tgb4 has fallen
XMB4PA pb4 TRIM4 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; as XMG4PA
XMB4PB tgb4 tg4 pb4 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; as XMG4PB
XMB4NA tgb4 TRIM4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; as XMG4NA
XMB4NB tgb4 tg4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; as XMG4NB

* bit 3: tg3 = NOR(trimb3, tgb3), tgb3 = NOR(TRIM3, tg3)
XMI3P trimb3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG3PA pg3 trimb3 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG3PB tg3 tgb3 pg3 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG3NA tg3 trimb3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG3NB tg3 tgb3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3PA pb3 TRIM3 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3PB tgb3 tg3 pb3 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3NA tgb3 TRIM3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3NB tgb3 tg3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 2: tg2 = NOR(trimb2, tgb2), tgb2 = NOR(TRIM2, tg2)
XMI2P trimb2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2PA pg2 trimb2 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG2PB tg2 tgb2 pg2 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG2NA tg2 trimb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2NB tg2 tgb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2PA pb2 TRIM2 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2PB tgb2 tg2 pb2 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2NA tgb2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2NB tgb2 tg2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 1: tg1 = NOR(trimb1, tgb1), tgb1 = NOR(TRIM1, tg1)
XMI1P trimb1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG1PA pg1 trimb1 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG1PB tg1 tgb1 pg1 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG1NA tg1 trimb1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG1NB tg1 tgb1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1PA pb1 TRIM1 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1PB tgb1 tg1 pb1 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1NA tgb1 TRIM1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1NB tgb1 tg1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 0: tg0 = NOR(trimb0, tgb0), tgb0 = NOR(TRIM0, tg0)
XMI0P trimb0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI0N trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG0PA pg0 trimb0 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG0PB tg0 tgb0 pg0 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG0NA tg0 trimb0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG0NB tg0 tgb0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB0PA pb0 TRIM0 vtrim vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB0PB tgb0 tg0 pb0 vtrim sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB0NA tgb0 TRIM0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB0NB tgb0 tg0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire loads, longest on the lines to the switches in tx_core. The stack nodes pgk and
* pbk are diffusion shared by the two PMOS and carry no wire.
XCG4 tg4 VSS cparasitic c=5f
XCB4 tgb4 VSS cparasitic c=5f
XCI4 trimb4 VSS cparasitic c=1f
XCG3 tg3 VSS cparasitic c=5f
XCB3 tgb3 VSS cparasitic c=5f
XCI3 trimb3 VSS cparasitic c=1f
XCG2 tg2 VSS cparasitic c=5f
XCB2 tgb2 VSS cparasitic c=5f
XCI2 trimb2 VSS cparasitic c=1f
XCG1 tg1 VSS cparasitic c=5f
XCB1 tgb1 VSS cparasitic c=5f
XCI1 trimb1 VSS cparasitic c=1f
XCG0 tg0 VSS cparasitic c=5f
XCB0 tgb0 VSS cparasitic c=5f
XCI0 trimb0 VSS cparasitic c=1f
XCV vtrim VSS cparasitic c=10f
.ends tx_trimdrv
