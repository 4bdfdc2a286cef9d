#!/usr/bin/env python3
# ----------------------------------------------------------------
# gen_inet_caps.py   writes the capacitor units of fes_inet
# ----------------------------------------------------------------
"""Rewrite the generated section of analog/fes_inet.spice.

Cin is 100 unit cap_cmim instances a side and Cfb one unit a side.
Every unit is its own instance so that each one draws its own
mismatch. Run from anywhere: python3 analog/gen_inet_caps.py
"""

from pathlib import Path

NETLIST = Path(__file__).with_name("fes_inet.spice")
BEGIN = "* begin generated"
END = "* end generated"

UNIT = "cap_cmim w=8.2u l=8.2u"
CIN_UNITS = 100
CFB_UNITS = 1

# (instance prefix, top plate, bottom plate, units)
GROUPS = [
    ("XCINP", "SP", "AP", CIN_UNITS),
    ("XCINN", "SN", "AN", CIN_UNITS),
    ("XCFBP", "SP", "FP", CFB_UNITS),
    ("XCFBN", "SN", "FN", CFB_UNITS),
]


def unit_lines():
    lines = []
    for prefix, top, bottom, units in GROUPS:
        noun = "unit" if units == 1 else "units"
        lines.append(f"* {prefix[1:]}: {units} {noun}, top {top}, bottom {bottom}")
        for index in range(units):
            lines.append(f"{prefix}{index:03d} {top} {bottom} {UNIT}")
    return lines


def main():
    text = NETLIST.read_text().splitlines()
    start = text.index(BEGIN)
    stop = text.index(END)
    if stop < start:
        raise SystemExit("generated markers out of order")
    NETLIST.write_text("\n".join(text[: start + 1] + unit_lines() + text[stop:]) + "\n")


if __name__ == "__main__":
    main()
