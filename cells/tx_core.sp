* Texora bandgap core
* Written by tools/gen_core.py, which types out the repeated units; edit the script, not this file.

.subckt tx_core VDD VSS va vb vq8 vbg nd1 nd2 ntail tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0

* Q1, 4 npn units as diodes; 1:8 against Q8
XQ1_0 va va VSS VSS npn13G2 Nx=1 selft=0    ; Q1 unit; selft=0 so the npn starts at zero current
XQ1_1 va va VSS VSS npn13G2 Nx=1 selft=0    ; Q1 unit; selft=0 so the npn starts at zero current
XQ1_2 va va VSS VSS npn13G2 Nx=1 selft=0    ; Q1 unit; selft=0 so the npn starts at zero current
XQ1_3 va va VSS VSS npn13G2 Nx=1 selft=0    ; Q1 unit; selft=0 so the npn starts at zero current

* Q8, 32 npn units as diodes
XQ8_0 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_1 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_2 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_3 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_4 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_5 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_6 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_7 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_8 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_9 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_10 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_11 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_12 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_13 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_14 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_15 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_16 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_17 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_18 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_19 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_20 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_21 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_22 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_23 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_24 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_25 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_26 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_27 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_28 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_29 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_30 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C
XQ8_31 vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C

* R1A and R1B, CTAT current VBE/R1
XR1AK_0 va 1ak_1 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_1 1ak_1 1ak_2 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_2 1ak_2 1ak_3 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_3 1ak_3 1ak_4 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_4 1ak_4 1ak_5 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_5 1ak_5 1ak_6 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_6 1ak_6 1ak_7 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_7 1ak_7 1ak_8 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_8 1ak_8 1ak_9 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_9 1ak_9 1ak_10 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_10 1ak_10 1ak_11 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_11 1ak_11 1ak_12 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_12 1ak_12 1ak_13 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_13 1ak_13 1ak_14 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_14 1ak_14 1ak_15 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_15 1ak_15 1ak_16 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_16 1ak_16 1ak_17 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_17 1ak_17 1ak_18 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_18 1ak_18 1ak_19 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_19 1ak_19 1ak_20 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_20 1ak_20 1ak_21 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_21 1ak_21 1ak_22 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_22 1ak_22 1ak_23 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_23 1ak_23 1ak_24 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_24 1ak_24 1ak_25 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_25 1ak_25 1ak_26 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_26 1ak_26 1ak_27 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_27 1ak_27 1ak_28 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_28 1ak_28 1ak_29 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_29 1ak_29 1ak_30 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_30 1ak_30 1ak_31 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_31 1ak_31 1ak_32 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_32 1ak_32 1ak_33 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_33 1ak_33 1ak_34 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_34 1ak_34 1ak_35 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_35 1ak_35 1ak_36 VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AK_36 1ak_36 r1a_m VSS rppd w=1u l=40u b=0    ; R1A unit, 10.3 kohm, long for matching
XR1AU_0 r1a_m VSS VSS rppd w=1u l=2u b=0    ; R1A fine part, sets the CTAT share
XR1BK_0 vb 1bk_1 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_1 1bk_1 1bk_2 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_2 1bk_2 1bk_3 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_3 1bk_3 1bk_4 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_4 1bk_4 1bk_5 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_5 1bk_5 1bk_6 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_6 1bk_6 1bk_7 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_7 1bk_7 1bk_8 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_8 1bk_8 1bk_9 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_9 1bk_9 1bk_10 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_10 1bk_10 1bk_11 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_11 1bk_11 1bk_12 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_12 1bk_12 1bk_13 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_13 1bk_13 1bk_14 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_14 1bk_14 1bk_15 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_15 1bk_15 1bk_16 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_16 1bk_16 1bk_17 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_17 1bk_17 1bk_18 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_18 1bk_18 1bk_19 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_19 1bk_19 1bk_20 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_20 1bk_20 1bk_21 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_21 1bk_21 1bk_22 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_22 1bk_22 1bk_23 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_23 1bk_23 1bk_24 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_24 1bk_24 1bk_25 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_25 1bk_25 1bk_26 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_26 1bk_26 1bk_27 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_27 1bk_27 1bk_28 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_28 1bk_28 1bk_29 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_29 1bk_29 1bk_30 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_30 1bk_30 1bk_31 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_31 1bk_31 1bk_32 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_32 1bk_32 1bk_33 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_33 1bk_33 1bk_34 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_34 1bk_34 1bk_35 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_35 1bk_35 1bk_36 VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BK_36 1bk_36 r1b_m VSS rppd w=1u l=40u b=0    ; R1B unit, as R1A
XR1BU_0 r1b_m VSS VSS rppd w=1u l=2u b=0    ; R1B fine part, as R1A

* R3, output resistor for VBG
XR3K_0 vbg 3k_1 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_1 3k_1 3k_2 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_2 3k_2 3k_3 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_3 3k_3 3k_4 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_4 3k_4 3k_5 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_5 3k_5 3k_6 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_6 3k_6 3k_7 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_7 3k_7 3k_8 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_8 3k_8 3k_9 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_9 3k_9 3k_10 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_10 3k_10 3k_11 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_11 3k_11 3k_12 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_12 3k_12 3k_13 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_13 3k_13 3k_14 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_14 3k_14 3k_15 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_15 3k_15 3k_16 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_16 3k_16 3k_17 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_17 3k_17 3k_18 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_18 3k_18 3k_19 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_19 3k_19 3k_20 VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3K_20 3k_20 r3_m VSS rppd w=1u l=40u b=0    ; R3 unit, sets VBG from the mirrored current
XR3U_0 r3_m 3u_1 VSS rppd w=1u l=2u b=0    ; R3 fine part
XR3U_1 3u_1 3u_2 VSS rppd w=1u l=2u b=0    ; R3 fine part
XR3U_2 3u_2 3u_3 VSS rppd w=1u l=2u b=0    ; R3 fine part
XR3U_3 3u_3 3u_4 VSS rppd w=1u l=2u b=0    ; R3 fine part
XR3U_4 3u_4 VSS VSS rppd w=1u l=2u b=0    ; R3 fine part

* R0 fixed part
XR0K_0 vb 0k_1 VSS rppd w=1u l=40u b=0    ; R0 fixed unit, as R1's
XR0K_1 0k_1 0k_2 VSS rppd w=1u l=40u b=0    ; R0 fixed unit, as R1's
XR0K_2 0k_2 0k_3 VSS rppd w=1u l=40u b=0    ; R0 fixed unit, as R1's
XR0K_3 0k_3 r0_m VSS rppd w=1u l=40u b=0    ; R0 fixed unit, as R1's
XR0U_0 r0_m 0u_1 VSS rppd w=1u l=2u b=0    ; R0 fixed fine part
XR0U_1 0u_1 0u_2 VSS rppd w=1u l=2u b=0    ; R0 fixed fine part
XR0U_2 0u_2 seg0 VSS rppd w=1u l=2u b=0    ; R0 fixed fine part

* R0 trim segments of 1, 2, 4, 8 and 16 Ru
* Each bit has a pass switch in series with its segment and a bypass switch across
* both, so exactly one switch of each bit conducts at every code.
XRT0_0 seg0 segp0 VSS rppd w=1u l=2u b=0    ; trim bit 0 unit, one LSB
XMP0 segp0 tg0 seg1 seg0 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; pass switch, wide for a small on-resistance spread
XMB0 seg0 tgb0 seg1 seg0 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; bypass switch, as the pass switch
XRT1_0 seg1 t1_1 VSS rppd w=1u l=2u b=0    ; trim bit 1 unit, one LSB
XRT1_1 t1_1 segp1 VSS rppd w=1u l=2u b=0    ; trim bit 1 unit, one LSB
XMP1 segp1 tg1 seg2 seg1 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; pass switch, wide for a small on-resistance spread
XMB1 seg1 tgb1 seg2 seg1 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; bypass switch, as the pass switch
XRT2_0 seg2 t2_1 VSS rppd w=1u l=2u b=0    ; trim bit 2 unit, one LSB
XRT2_1 t2_1 t2_2 VSS rppd w=1u l=2u b=0    ; trim bit 2 unit, one LSB
XRT2_2 t2_2 t2_3 VSS rppd w=1u l=2u b=0    ; trim bit 2 unit, one LSB
XRT2_3 t2_3 segp2 VSS rppd w=1u l=2u b=0    ; trim bit 2 unit, one LSB
XMP2 segp2 tg2 seg3 seg2 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; pass switch, wide for a small on-resistance spread
XMB2 seg2 tgb2 seg3 seg2 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; bypass switch, as the pass switch
XRT3_0 seg3 t3_1 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_1 t3_1 t3_2 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_2 t3_2 t3_3 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_3 t3_3 t3_4 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_4 t3_4 t3_5 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_5 t3_5 t3_6 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_6 t3_6 t3_7 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XRT3_7 t3_7 segp3 VSS rppd w=1u l=2u b=0    ; trim bit 3 unit, one LSB
XMP3 segp3 tg3 seg4 seg3 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; pass switch, wide for a small on-resistance spread
XMB3 seg3 tgb3 seg4 seg3 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; bypass switch, as the pass switch
XRT4_0 seg4 t4_1 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_1 t4_1 t4_2 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_2 t4_2 t4_3 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_3 t4_3 t4_4 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_4 t4_4 t4_5 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_5 t4_5 t4_6 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_6 t4_6 t4_7 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_7 t4_7 t4_8 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_8 t4_8 t4_9 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_9 t4_9 t4_10 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_10 t4_10 t4_11 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_11 t4_11 t4_12 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_12 t4_12 t4_13 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_13 t4_13 t4_14 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_14 t4_14 t4_15 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XRT4_15 t4_15 segp4 VSS rppd w=1u l=2u b=0    ; trim bit 4 unit, one LSB
XMP4 segp4 tg4 vq8 seg4 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; pass switch, wide for a small on-resistance spread
XMB4 seg4 tgb4 vq8 seg4 sg13_lv_pmos w=320u l=0.13u ng=64 as=61.55p ad=61.55p ps=349.6u pd=349.6u    ; bypass switch, as the pass switch

* OTA input pair, drawn with the core for matching
XMNA nd1 va ntail VSS sg13_lv_nmos w=20u l=34u ng=1 as=6.8p ad=6.8p ps=41u pd=41u    ; 680 um2 for offset, long L for low gm noise
XMNB nd2 vb ntail VSS sg13_lv_nmos w=20u l=34u ng=1 as=6.8p ad=6.8p ps=41u pd=41u    ; as XMNA

.ends tx_core
