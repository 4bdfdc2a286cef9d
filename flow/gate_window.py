#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gate_window.py   window deck with the routed sequencer on kit cells
# ----------------------------------------------------------------------
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from flow_figures import FlowError, instances, read  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ["clk", "pd", "tstb", "rst", "shrt", "chen", "busy", "rrlen"]
USAGE = "usage: gate_window.py NETLIST FOLDER"


def net_name(net, names):
    """A SPICE node for a netlist net, the same for the same net only."""
    net = net.strip()
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\")).lower()
    if names.setdefault(name, net) != net:
        raise FlowError(f"nets {names[name]} and {net} meet in node {name}")
    return name


def subckt_pins(spice):
    pins = {}
    for line in spice.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def gate_subckt(netlist, cell_pins):
    """fes_ctrl_gates, one kit cell instance for each instance of the netlist."""
    if re.search(r"^\s*assign\b", netlist, re.M):
        raise FlowError("netlist holds an assign, which the SPICE copy cannot carry")
    lines = [f".subckt fes_ctrl_gates {' '.join(PORTS)} VDD VSS"]
    spare = 0
    nets = {}
    cells = {}
    found = instances(netlist)
    if not found:
        raise FlowError("netlist holds no kit cell")
    for cell, name, pins in found:
        if cell not in cell_pins:
            raise FlowError(f"no SPICE subcircuit for {cell}")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            net = pins.get(pin, "")
            if not net:
                spare += 1
                net = f"open_{spare}"
            if net.startswith("1'b"):
                raise FlowError(f"{name} has a constant on {pin}")
            nodes.append(net_name(net, nets))
        lines.append(f"x{net_name(name, cells)} {' '.join(nodes)} {cell}")
    lines.append(".ends fes_ctrl_gates")
    return "\n".join(lines) + "\n"


def feschop_copy(text):
    """analog/feschop.spice with the gate netlist in place of d_cosim."""
    lines = ["* feschop.spice copy with fes_ctrl as the flow's gate netlist"]
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("adigin", "actrl", "adigout"):
            continue
        if words[:2] in ([".model", "fes_ctrl_in"], [".model", "fes_ctrl_cosim"], [".model", "fes_ctrl_out"]):
            continue
        if words[:1] == ["xrstbuf"]:
            lines.append("xctrl CLK PD TSTB rstd shrtd chend busyd rrlend VDD VSS fes_ctrl_gates")
        lines.append(line)
    if not any(line.startswith("xctrl ") for line in lines):
        raise FlowError("feschop.spice has no output buffer to place the sequencer before")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    netlist_path, folder = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / CELL_SPICE
        cell_pins = subckt_pins(read(kit))
        folder.mkdir(parents=True, exist_ok=True)
        relative = folder.resolve().relative_to(ROOT)

        (folder / "fes_ctrl_gates.spice").write_text(gate_subckt(read(netlist_path), cell_pins))
        (folder / "feschop.spice").write_text(
            feschop_copy(read(ROOT / "analog/feschop.spice"))
            + f".include {relative}/fes_ctrl_gates.spice\n")
        (folder / "feschop_bench.inc").write_text(
            read(ROOT / "benches/feschop_bench.inc").replace(
                ".include analog/feschop.spice", f".include {relative}/feschop.spice"))
        deck = read(ROOT / "benches/window.sp")
        if ".include benches/feschop_bench.inc" not in deck:
            raise FlowError("window.sp does not include feschop_bench.inc")
        # With the cells' transistors in the deck, KLU stopped at the second
        # release with a timestep too small on BUSY. The default solver runs
        # it through, in about 25 minutes.
        if ".option klu\n" not in deck:
            raise FlowError("window.sp has no .option klu line to drop")
        deck = deck.replace(".option klu\n", "")
        (folder / "window.sp").write_text(
            deck.replace(".include benches/feschop_bench.inc", f".include {relative}/feschop_bench.inc"))

        config = read(ROOT / "signoff/feschop.toml")
        head = config.split("# Benches of the locked rows")[0].rsplit("# ---", 1)[0]
        (folder / "window_gates.toml").write_text(
            head + "[[bench]]\nname = \"window\"\n"
            f"deck = \"{relative}/window.sp\"\n"
            "post = \"python3 benches/post.py window\"\nminutes = 120\n")
    except (FlowError, KeyError, ValueError) as error:
        print(f"gate_window.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
