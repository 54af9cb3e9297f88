#!/usr/bin/env python3
"""Bank netlist writer."""
import pathlib
import sys

BITS = 4
DRIVERS = [
    ("in{b}p", "CODEB{b} CODE{b} VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u", "code inverter, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)"),
    ("in{b}n", "CODEB{b} CODE{b} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u", "Wn 1, 26 ps fall at FO1 (delay_tt)"),
    ("id{b}p", "BIT{b} CODEB{b} VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u", "switch gate driver, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)"),
    ("id{b}n", "BIT{b} CODEB{b} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u", "Wn 1, 26 ps fall at FO1 (delay_tt)"),
    ("ib{b}p", "BITB{b} CODE{b} VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u", "terminal bias from the VSS-referenced rail, so that the off junctions do not follow VDD; well on VDD with the other drivers"),
    ("ib{b}n", "BITB{b} CODE{b} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u", "Wn 1, 26 ps fall at FO1 (delay_tt)"),
]


def netlist():
    lines = [
        "* VCO switched capacitor bank",
        "* Written by tools/gen_bank.py; edit the generator, not this file.",
        ".include vco_bank_unit.spice",
        ".subckt vco_bank VP VN CODE0 CODE1 CODE2 CODE3 VRAIL VDD VSS",
        "",
    ]

    # drivers
    for bit in range(BITS):
        lines.append(f"* bit {bit} drivers")
        for name, body, why in DRIVERS:
            lines.append(f"x{name.format(b=bit)} {body.format(b=bit)} ; {why}")
        lines.append("")

    # binary-weighted units, repeated instances
    for bit in range(BITS):
        count = 2 ** bit
        lines.append(f"* bit {bit}, {count} unit{'s' if count > 1 else ''}")
        for k in range(count):
            lines.append(f"xu{bit}_{k} VP VN BIT{bit} BITB{bit} VSS vco_bank_unit")
        lines.append("")

    lines.append(".ends vco_bank")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "spice/vco_bank.spice")
    target.write_text(netlist())
    print(f"gen_bank: wrote {target}")
