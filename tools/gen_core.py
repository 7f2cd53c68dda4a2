#!/usr/bin/env python3
"""Write cells/tx_core.sp, whose repeated npn and rppd units are typed out here."""

from pathlib import Path

from core_sizes import (LONG_UNIT, PAIR, Q1_UNITS, Q8_UNITS, R0_UNITS, R1_UNITS, R3_UNITS, RESISTOR_WIDTH,
                        SHORT_UNIT, SWITCH, TRIM_BITS)

RK = f"w={RESISTOR_WIDTH:g}u l={LONG_UNIT:g}u b=0"
RU = f"w={RESISTOR_WIDTH:g}u l={SHORT_UNIT:g}u b=0"


def mos(sizes):
    return (f"w={sizes['w']:g}u l={sizes['l']:g}u ng={sizes['ng']} as={sizes['as']:g}p ad={sizes['ad']:g}p "
            f"ps={sizes['ps']:g}u pd={sizes['pd']:g}u")


def chain(name, start, end, count, size, why):
    nodes = [start] + [f"{name.lower()}_{k}" for k in range(1, count)] + [end]
    return [f"XR{name}_{k} {nodes[k]} {nodes[k + 1]} VSS rppd {size}    ; {why}" for k in range(count)]


def main():
    lines = [
        "* Texora bandgap core",
        "* Written by tools/gen_core.py, which types out the repeated units; edit the script, not this file.",
        "",
        ".subckt tx_core VDD VSS va vb vq8 vbg nd1 nd2 ntail tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0",
        "",
        f"* Q1, {Q1_UNITS} npn units as diodes; 1:8 against Q8",
    ]
    lines += [f"XQ1_{k} va va VSS VSS npn13G2 Nx=1 selft=0    ; Q1 unit; selft=0 so the npn starts at zero current" for k in range(Q1_UNITS)]
    lines += ["", f"* Q8, {Q8_UNITS} npn units as diodes"]
    lines += [f"XQ8_{k} vq8 vq8 VSS VSS npn13G2 Nx=1 selft=0    ; Q8 unit; 8 times Q1 gives dVBE = VT ln 8, 54 mV at 27 C" for k in range(Q8_UNITS)]
    lines += ["", "* R1A and R1B, CTAT current VBE/R1"]
    lines += chain("1AK", "va", "r1a_m", R1_UNITS[0], RK, "R1A unit, 10.3 kohm, long for matching")
    lines += chain("1AU", "r1a_m", "VSS", R1_UNITS[1], RU, "R1A fine part, sets the CTAT share")
    lines += chain("1BK", "vb", "r1b_m", R1_UNITS[0], RK, "R1B unit, as R1A")
    lines += chain("1BU", "r1b_m", "VSS", R1_UNITS[1], RU, "R1B fine part, as R1A")
    lines += ["", "* R3, output resistor for VBG"]
    lines += chain("3K", "vbg", "r3_m", R3_UNITS[0], RK, "R3 unit, sets VBG from the mirrored current")
    lines += chain("3U", "r3_m", "VSS", R3_UNITS[1], RU, "R3 fine part")
    lines += ["", "* R0 fixed part"]
    lines += chain("0K", "vb", "r0_m", R0_UNITS[0], RK, "R0 fixed unit, as R1's")
    lines += chain("0U", "r0_m", "seg0", R0_UNITS[1], RU, "R0 fixed fine part")
    lines += ["", "* R0 trim segments of 1, 2, 4, 8 and 16 Ru",
              "* Each bit has a pass switch in series with its segment and a bypass switch across",
              "* both, so exactly one switch of each bit conducts at every code."]
    for bit in range(TRIM_BITS):
        top = f"seg{bit}"
        bottom = f"seg{bit + 1}" if bit < TRIM_BITS - 1 else "vq8"
        lines += chain(f"T{bit}", top, f"segp{bit}", 2 ** bit, RU, f"trim bit {bit} unit, one LSB")
        lines.append(f"XMP{bit} segp{bit} tg{bit} {bottom} {top} sg13_lv_pmos {mos(SWITCH)}    ; pass switch, wide for a small on-resistance spread")
        lines.append(f"XMB{bit} {top} tgb{bit} {bottom} {top} sg13_lv_pmos {mos(SWITCH)}    ; bypass switch, as the pass switch")
    lines += [
        "",
        "* OTA input pair, drawn with the core for matching",
        f"XMNA nd1 va ntail VSS sg13_lv_nmos {mos(PAIR)}    ; 680 um2 for offset, long L for low gm noise",
        f"XMNB nd2 vb ntail VSS sg13_lv_nmos {mos(PAIR)}    ; as XMNA",
        "",
        ".ends tx_core",
    ]
    Path(__file__).resolve().parents[1].joinpath("cells/tx_core.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
