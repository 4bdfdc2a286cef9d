#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gm_bench.py   input-pair gm at a corner against typical
# ----------------------------------------------------------------------
"""Runs the operating point of fes_ota, biased by fes_bias, twice: with
the corner's header and with the same header rewritten for tt, 27 C and
1.2 V.  Prints the gm of the pair's INP side at both and their ratio."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import fesmeas  # noqa: E402
from fesmeas import MeasurementError, print_figure  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# The OTA closes a gain of 100 through bench resistors so that its outputs
# rest at the common mode and its inputs at VCMI, as after the reset.
BENCH = """
vddip vdd 0 {{vdd}}
vpd   pd  0 0
vp1   p1  0 {{vdd}}
vp1b  p1b 0 0
vp2   p2  0 0
vp2b  p2b 0 {{vdd}}
vcrp  crp 0 0.30
vcrn  crn 0 0.30
xbias vdd 0 pd vbp vbn vcmi itst fes_bias
rtst  itst 0 1meg
xota  vdd 0 inp inn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
rinp  vcmi inp 1meg
rinn  vcmi inn 1meg
rfbp  outn inp 100meg
rfbn  outp inn 100meg
cloadp outp 0 2p
cloadn outn 0 2p
.control
op
{prints}
.endc
.end
"""


def pair_devices(netlist, cell="fes_ota", pin="INP"):
    """Names of the PMOS instances of cell whose gate is the pin."""
    inside = False
    ports = []
    names = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            ports = [port.upper() for port in words[2:]]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX" and len(words) >= 6 and words[5] == "sg13_lv_pmos":
            if words[2].upper() == pin and pin in ports:
                names.append(words[0].lower())
    if not names:
        raise MeasurementError(f"no sg13_lv_pmos in {cell} has its gate on {pin}")
    return names


def spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_op(folder, name, header, netlist, devices):
    prints = "\n".join(f"print @n.xota.{device}.nsg13_lv_pmos[gm]" for device in devices)
    deck = f"* gm bench, {name}\n{header}\n{netlist}\n" + BENCH.format(prints=prints)
    path = folder / f"gm_{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / f"gm_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path.name}")
    total = 0.0
    for device in devices:
        pattern = rf"@n\.xota\.{re.escape(device)}\.nsg13_lv_pmos\[gm\]\s*=\s*(\S+)"
        match = re.search(pattern, result.stdout, re.IGNORECASE)
        if not match:
            raise MeasurementError(f"no gm printed for {device} in {path.name}")
        total += float(match.group(1))
    if not total > 0:
        raise MeasurementError(f"gm of {total:g} in {path.name}")
    return total


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        print(f"gm_bench.py: {error}", file=sys.stderr)
        return 1
    try:
        devices = pair_devices(netlist)
        spiceinit(folder)
        corner = run_op(folder, "corner", header, netlist, devices)
        typical = run_op(folder, "typical", fesmeas.typical_header(header), netlist, devices)
        print_figure("gm_corner_us", corner * 1e6)
        print_figure("gm_typical_us", typical * 1e6)
        print_figure("gm_ratio", corner / typical)
    except MeasurementError as error:
        print(f"gm_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
