#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py   block runs into the model, gain against transistors
# ----------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import fesmeas  # noqa: E402
from fesmeas import MeasurementError, print_figure  # noqa: E402
import model  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

F_CHOP = 100e3
FULL_SCALE_IN = 5e-3
SETTLE_TOLERANCE = 0.01
WINDOW = 1e-3
# The window bench powers down 10 us after the read at the 50 us budget.
AWAKE = 60e-6
BRIDGE_ARM = 5e3
# Swing edge: the incremental gain has fallen 1 % below its small-signal value.
SWING_DROP = 0.01
DECKS = ROOT / "benches" / "model"
RIPPLE_AMPLITUDE = 10e-3
CR_LEVELS = (0.15, 0.50)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def subckt_lines(netlist, cell):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    body = []
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            continue
        if inside and head == ".ends":
            return body
        if inside and not head.startswith("*"):
            body.append(words)
    raise MeasurementError(f"no subcircuit {cell} in the netlist")


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MeasurementError(f"cannot read the value {text}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def instance_parameters(words):
    return {key.lower(): value for key, value in
            (word.split("=", 1) for word in words if "=" in word)}


def inet_capacitors(netlist):
    """Cin and Cfb units of fes_inet and the plain capacitors on its nodes.

    Returns (units, plain): units maps 'cin' and 'cfb' to lists of (w, l)
    in metres; plain maps a sorted node pair to its capacitance.
    """
    units = {"cin": [], "cfb": []}
    plain = {}
    for words in subckt_lines(netlist, "fes_inet"):
        name = words[0].lower()
        if name.startswith("x") and "cap_cmim" in [word.lower() for word in words]:
            nodes = {words[1].upper(), words[2].upper()}
            size = instance_parameters(words)
            geometry = (parse_value(size["w"]), parse_value(size["l"]))
            if nodes == {"SP", "AP"} or nodes == {"SN", "AN"}:
                units["cin"].append((nodes, geometry))
            elif nodes == {"SP", "FP"} or nodes == {"SN", "FN"}:
                units["cfb"].append((nodes, geometry))
            else:
                raise MeasurementError(f"cap_cmim {words[0]} on {sorted(nodes)} is neither Cin nor Cfb")
        elif name.startswith("c") and len(words) >= 4:
            pair = tuple(sorted((words[1].upper(), words[2].upper())))
            plain[pair] = plain.get(pair, 0.0) + parse_value(words[3])
    for role in units:
        sides = {frozenset(nodes) for nodes, _ in units[role]}
        if len(sides) != 2:
            raise MeasurementError(f"fes_inet has {role} on {len(sides)} sides, expected two")
    per_side = {role: [geometry for nodes, geometry in units[role] if "SP" in nodes]
                for role in units}
    for role in per_side:
        other = [geometry for nodes, geometry in units[role] if "SN" in nodes]
        if sorted(other) != sorted(per_side[role]):
            raise MeasurementError(f"fes_inet {role} differs between its sides")
    return per_side, plain


def pair_coupling(netlist):
    """PMOS of fes_ota on each input and their drain side.

    Returns {pin: {"pair": [(device, drain)], "neutral": [(device, node)]}}
    and the wiring capacitance of each pin to D1P and D1N.
    """
    devices = {"INP": {"pair": [], "neutral": []}, "INN": {"pair": [], "neutral": []}}
    wiring = {}
    for words in subckt_lines(netlist, "fes_ota"):
        name = words[0].lower()
        if name.startswith("x") and len(words) >= 6 and words[5] == "sg13_lv_pmos":
            drain, gate, source = words[1].upper(), words[2].upper(), words[3].upper()
            if gate in devices:
                role = "neutral" if drain == source else "pair"
                devices[gate][role].append((name, drain))
        elif name.startswith("c") and len(words) >= 4:
            pair = tuple(sorted((words[1].upper(), words[2].upper())))
            wiring[pair] = wiring.get(pair, 0.0) + parse_value(words[3])
    for pin, roles in devices.items():
        if not roles["pair"] or not roles["neutral"]:
            raise MeasurementError(f"fes_ota has no pair or neutralisation device on {pin}")
    return devices, wiring


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
BLOCKS = """* model bench, blocks with the choppers held
{header}
{netlist}
.param ph=1
vdd    vdd  0 {{vdd}}
vpd    pd   0 0
vp1    p1   0 {{ph*vdd}}
vp1b   p1b  0 {{(1-ph)*vdd}}
vp2    p2   0 {{(1-ph)*vdd}}
vp2b   p2b  0 {{ph*vdd}}
vrst   rst  0 0
vshrt  shrt 0 0
vtsel  tsel 0 0
vcrp   crp  0 0.30
vcrn   crn  0 0.30

* balanced bridge on its own excitation
vbtop  btop 0 {{vdd}}
rbrup  btop inp {bridge_arm} noisy=0
rbrlo  inp  0   {bridge_arm} noisy=0
rrefup btop inn {bridge_arm} noisy=0
rreflo inn  0   {bridge_arm} noisy=0
vsigp  inp_ip inp dc 0 ac 0.5
vsign  inn_ip inn dc 0 ac 0.5 180

xbias  vdd 0 pd vbp vbn vcmi itst fes_bias
xinet  vdd 0 inp_ip inn_ip sp sn outp_fb outn_fb vcmi p1 p1b p2 p2b rst shrt fes_inet
vprp   outp_fb outp dc 0 ac 0
vprn   outn_fb outn dc 0 ac 0 180
xota   vdd 0 sp sn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
xtmux  vdd 0 outp itst tsel atest fes_tmux
cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg

* The summing nodes float in the IP. These paths set their DC level and
* close the loop at DC, and the inductors take them out of every AC point.
rdcp   sp   ldcp 10meg noisy=0
ldcp   ldcp vcmi 1e12
rdcn   sn   ldcn 10meg noisy=0
ldcn   ldcn vcmi 1e12
rfbp   sp   lfbp 1g noisy=0
lfbp   lfbp xinet.fp 1e15
rfbn   sn   lfbn 1g noisy=0
lfbn   lfbn xinet.fn 1e15

* unit capacitor of the input network, alone
vcu    cu 0 dc 0 ac 1
xcu    cu 0 cap_cmim w={unit_w} l={unit_l}

.control
* ---- operating point, P1 ----
op
let vid_p1 = v(sp) - v(sn)
let vod_p1 = v(outp) - v(outn)
let idd_held = -i(vdd)
{cap_lines}
print vid_p1
print vod_p1
print idd_held
print c_same
print c_cross
print gm1

* ---- signal through the held amplifier ----
ac dec 10 10 10meg
let amag = mag((v(outp) - v(outn))/(v(sp) - v(sn)))
let a1_re = -real((v(xota.d1p) - v(xota.d1n))/(v(sp) - v(sn)))
let c_unit_ac = imag(-i(vcu))/(2*pi*frequency)
let c_in_ac = imag(-i(vsigp))/(2*pi*frequency*0.5)
let r_chin_ac = real((v(inp_ip) - v(xinet.ap))/(-i(vsigp)))
let gbw_ac = amag*frequency
meas ac a0 find amag at=10
meas ac a1 find a1_re at=10
meas ac a1_10k find a1_re at=10k
meas ac c_unit find c_unit_ac at=1k
meas ac c_in_charge find c_in_ac at=1k
meas ac r_chin find r_chin_ac at=1meg
meas ac gbw find gbw_ac at=20k
let vs_ac = v(sp) - v(sn)
let vd_ac = v(xota.d1p) - v(xota.d1n)
let vg_ac = v(xota.g2p) - v(xota.g2n)
let vs_re_ac = real(vs_ac)
let vs_im_ac = imag(vs_ac)
let vd_re_ac = real(vd_ac)
let vd_im_ac = imag(vd_ac)
let vg_re_ac = real(vg_ac)
let vg_im_ac = imag(vg_ac)
meas ac vs_re find vs_re_ac at=1meg
meas ac vs_im find vs_im_ac at=1meg
meas ac vd_re find vd_re_ac at=1meg
meas ac vd_im find vd_im_ac at=1meg
meas ac vg_re find vg_re_ac at=1meg
meas ac vg_im find vg_im_ac at=1meg
print a0
print a1
print a1_10k
print c_unit
print c_in_charge
print r_chin
print gbw
print vs_re
print vs_im
print vd_re
print vd_im
print vg_re
print vg_im

* ---- feedback factor from a probe at the Cfb network ----
alter vsigp acmag=0
alter vsign acmag=0
alter vprp acmag=0.5
alter vprn acmag=0.5
ac dec 2 10k 1meg
let ctot_rel_ac = real((v(outn_fb) - v(outp_fb))/(v(sp) - v(sn)))
let c_fb_ac = imag(-i(vprn)/v(outn_fb))/(2*pi*frequency)
let r_chfb_ac = real((v(outn_fb) - v(xinet.fp))/(-i(vprn)))
meas ac ctot_rel find ctot_rel_ac at=10k
meas ac c_fb_charge find c_fb_ac at=10k
meas ac r_chfb find r_chfb_ac at=1meg
print ctot_rel
print c_fb_charge
print r_chfb
{nominal_lines}
.endc
.end
"""

NOMINAL = """
* ---- operating point, P2 ----
alterparam ph=0
reset
op
let vid_p2 = v(sp) - v(sn)
let vod_p2 = v(outp) - v(outn)
print vid_p2
print vod_p2

* ---- held amplifier noise ----
alterparam ph=1
reset
alter vprp acmag=0
alter vprn acmag=0
alter vsign acmag=0
alter vsigp acmag=1
noise v(outp,outn) vsigp dec 10 100 1meg
setplot previous
let f_100k = frequency[30]
let f_316k = frequency[35]
let vn_100k = inoise_spectrum[30]
let vn_316k = inoise_spectrum[35]
print f_100k
print f_316k
print vn_100k
print vn_316k
"""

SWING = """* model bench, output swing of the OTA
{header}
{netlist}
vdd    vdd  0 {{vdd}}
vpd    pd   0 0
vp1    p1   0 {{vdd}}
vp1b   p1b  0 0
vp2    p2   0 0
vp2b   p2b  0 {{vdd}}
vcrp   crp  0 0.30
vcrn   crn  0 0.30
xbias  vdd 0 pd vbp vbn vcmi itst fes_bias
ritst  itst 0 1meg
xota   vdd 0 inp inn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
cloadp outp 0 2p
cloadn outn 0 2p

* gain of 100 through bench resistors, input offset from vsw
vsw    swp  vcmi dc 0
rinp   swp  inp 1meg
rinn   vcmi inn 1meg
rfbp   outn inp 100meg
rfbn   outp inn 100meg

.control
dc vsw {start} {stop} {step}
let vod = v(outp) - v(outn)
wrdata swing.dat vod v(outp) v(outn)
.endc
.end
"""

INJECTION = """* model bench, input chopper charge injection
{header}
{netlist}
.param tclk = {period}
vdd    vdd  0 {{vdd}}
vpd    pd   0 0
vchen  chen 0 {{vdd}}
vrst   rst  0 0
vshrt  shrt 0 0
vclk   clk_src 0 pulse(0 {{vdd}} {{tclk-0.5n}} 1n 1n {{0.5*tclk-1n}} {{tclk}})
rclk   clk_src clk 1k
xbias  vdd 0 pd vbp vbn vcmi itst fes_bias
ritst  itst 0 1meg
xclk   vdd 0 clk chen pd p1 p1b p2 p2b fes_clkgen

* balanced bridge, its currents into the input pins
vbtop  btop 0 {{vdd}}
rbrup  btop inp {bridge_arm}
rbrlo  inp  0   {bridge_arm}
rrefup btop inn {bridge_arm}
rreflo inn  0   {bridge_arm}
vmp    inp  inp_ip 0
vmn    inn  inn_ip 0

* summing nodes held on VCMI and outputs on mid-rail, as the loop holds them
xinet  vdd 0 inp_ip inn_ip sp sn outp outn vcmi p1 p1b p2 p2b rst shrt fes_inet
vsp    sp   vcmi 0
vsn    sn   vcmi 0
voutp  outp 0 {{vdd/2}}
voutn  outn 0 {{vdd/2}}

.tran 1n {{4*tclk}} 0 20n
.control
save i(vmp) i(vmn) v(p1)
run
let i_diff = i(vmp) - i(vmn)
let phase = v(p1)
wrdata injection.dat i_diff phase
.endc
.end
"""

GAIN = """* model bench, whole-IP gain reference
{header}
{netlist}
.include {afe}
.param tclk   = {period}
.param t_rel  = {{tclk - 1u}}
.param t_run  = {{2*tclk + 1n}}
.param t_flip = {{7*tclk}}
.param t_stop = {{13*tclk}}
.param rlo    = {{10k*(0.5 + {vin}/vdd)}}
.param rup    = {{10k - rlo}}
vddip  vdd 0 {{vdd}}

* bridge on its own excitation, reversed at t_flip
vbtop  btop 0 pwl(0 {{vdd}} {{t_flip}} {{vdd}} {{t_flip+1u}} 0)
vbbot  bbot 0 pwl(0 0 {{t_flip}} 0 {{t_flip+1u}} {{vdd}})
rbrup  btop inp  {{rup}}
rbrlo  inp  bbot {{rlo}}
rrefup btop inn  5k
rreflo inn  bbot 5k

* The sequencer's wake reset is driven from sources: PD falls 1 us
* before a CLK edge, RST and SHRT fall on the next edge but one and
* RRLEN rises two periods after them.
vclk   clk_src 0 pulse(0 {{vdd}} {{tclk-0.5n}} 1n 1n {{0.5*tclk-1n}} {{tclk}})
rclk   clk_src clk 1k
vpd    pd_src 0 pwl(0 {{vdd}} {{t_rel}} {{vdd}} {{t_rel+1n}} 0)
rpd    pd_src pd 1k
vrst   rst_src 0 pwl(0 {{vdd}} {{t_run}} {{vdd}} {{t_run+1n}} 0)
rrst   rst_src rst 1k
vshrt  shrt_src 0 pwl(0 {{vdd}} {{t_run}} {{vdd}} {{t_run+1n}} 0)
rshrt  shrt_src shrt 1k
vchen  chen_src 0 {{vdd}}
rchen  chen_src chen 1k
vrrlen rrlen_src 0 pwl(0 0 {{t_run+2*tclk}} 0 {{t_run+2*tclk+1n}} {{vdd}})
rrrlen rrlen_src rrlen 1k
vtsel  tsel 0 0

cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg
xafe vdd 0 inp inn outp outn clk pd tsel atest rst shrt chen rrlen fes_afe

.csparam t_rel  = {{t_rel}}
.csparam t_run  = {{t_run}}
.csparam t_flip = {{t_flip}}
.csparam r_up   = {{rup}}
.csparam r_lo   = {{rlo}}
* Reads are whole-period averages, so the step may grow to 200 ns between
* edges, as in the gain deck.
.option klu
.tran 10n {{t_stop}} 0 200n

.control
save v(outp) v(outn) i(vddip)
run
let outd = v(outp) - v(outn)
let i_ip = -i(vddip)
wrdata gain.dat outd i_ip
print t_rel
print t_run
print t_flip
print r_up
print r_lo
.endc
.end
"""


def cap_lines(devices):
    """Control lines that sum the pair's gm and gate capacitances, one side.

    c_same: gate to its own drain (INP to D1P).  c_cross: gate to the
    other side through the neutralisation devices (INP to D1N).
    """
    lines = ["let c_same = 0", "let c_cross = 0", "let gm1 = 0"]
    for pin in ("INP", "INN"):
        for device, _ in devices[pin]["pair"]:
            probe = f"@n.xota.{device}.nsg13_lv_pmos"
            lines.append(f"let c_same = c_same + {probe}[cgd] + {probe}[cgdol]")
            lines.append(f"let gm1 = gm1 + {probe}[gm]")
        for device, _ in devices[pin]["neutral"]:
            probe = f"@n.xota.{device}.nsg13_lv_pmos"
            lines.append(f"let c_cross = c_cross + {probe}[cgd] + {probe}[cgdol]"
                         f" + {probe}[cgs] + {probe}[cgsol]")
    lines += ["let c_same = c_same/2", "let c_cross = c_cross/2", "let gm1 = gm1/2"]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------
def spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, deck, figures):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return run_ngspice(folder, path, figures)


def run_file_deck(folder, name, values, figures):
    """Run benches/model/NAME.sp in the run folder with run.inc holding
    one .param line for each of values."""
    width = max((len(key) for key in values), default=0)
    lines = [f"* {name} parameters"]
    lines += [f".param {key:<{width}} = {value:.10g}" for key, value in values.items()]
    (folder / "run.inc").write_text("\n".join(lines) + "\n")
    path = folder / f"{name}.sp"
    path.write_text((DECKS / f"{name}.sp").read_text())
    return run_ngspice(folder, path, figures)


def run_ngspice(folder, path, figures):
    name = path.stem
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path.name}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "failed" in line.lower():
            if "gmin stepping failed" in line.lower() or "source stepping failed" in line.lower():
                continue
            raise MeasurementError(f"{path.name}: {line.strip()}")
    values = {}
    for line in log.splitlines():
        # print names a vector of another plot with that plot (const.t_rel)
        match = re.match(r"^(?:\w+\.)?(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in figures:
            if match.group(1) in values:
                raise MeasurementError(f"{path.name}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path.name}: {line.strip()} is not a number") from error
            if not math.isfinite(value):
                raise MeasurementError(f"{path.name}: {match.group(1)} is not finite")
            values[match.group(1)] = value
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise MeasurementError(f"{path.name}: no {', '.join(missing)}")
    return values


def is_mismatch(header):
    sections = [words[2] for words in (line.split() for line in header.splitlines())
                if len(words) == 3 and words[0].lower() == ".lib"]
    if not sections:
        raise MeasurementError("header calls no model library")
    return any(section.lower().endswith("_mismatch") for section in sections)


def header_temperature(header):
    values = re.findall(r"^\.temp\s+(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError("header sets the temperature other than once")
    return parse_value(values[0]) + 273.15


def header_vdd(header):
    values = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError("header sets vdd other than once")
    return parse_value(values[0])


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------
def swing_edges(path):
    """Differential output levels where the incremental gain has dropped."""
    sweep, columns = fesmeas.read_wrdata(path, ["vod", "outp", "outn"])
    output = columns["vod"]
    slope = np.gradient(output, sweep)
    centre = int(np.argmin(np.abs(output)))
    small = slope[centre]
    if not small > 0:
        raise MeasurementError("the swing sweep has no positive gain at its centre")
    edges = []
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < len(sweep):
            following = index + direction
            if slope[following] < (1 - SWING_DROP) * small:
                fraction = ((1 - SWING_DROP) * small - slope[index]) / (slope[following] - slope[index])
                edges.append(output[index] + fraction * (output[following] - output[index]))
                break
            index = following
        else:
            raise MeasurementError("the swing sweep ends before the gain drops")
    return edges[0], edges[1]


def block_parameters(folder, header, netlist, nominal):
    units, plain = inet_capacitors(netlist)
    geometries = set(units["cin"] + units["cfb"])
    if len(geometries) != 1:
        raise MeasurementError("fes_inet uses more than one unit geometry")
    unit_w, unit_l = geometries.pop()
    devices, wiring = pair_coupling(netlist)

    figures = ["vid_p1", "vod_p1", "idd_held", "c_same", "c_cross", "a0", "a1", "a1_10k",
               "c_unit", "c_in_charge", "r_chin", "gbw", "ctot_rel", "c_fb_charge", "r_chfb",
               "gm1", "vs_re", "vs_im", "vd_re", "vd_im", "vg_re", "vg_im"]
    if nominal:
        figures += ["vid_p2", "vod_p2", "f_100k", "f_316k", "vn_100k", "vn_316k"]
    deck = BLOCKS.format(header=header, netlist=netlist, bridge_arm=f"{BRIDGE_ARM:g}",
                         unit_w=f"{unit_w * 1e6:g}u", unit_l=f"{unit_l * 1e6:g}u",
                         cap_lines=cap_lines(devices), nominal_lines=NOMINAL if nominal else "")
    held = run_deck(folder, "blocks", deck, figures)

    # capacitor network, one side
    stray = plain.get(("FP", "SP"), 0.0)
    cin = len(units["cin"]) * held["c_unit"] + plain.get(("AP", "SP"), 0.0)
    cfb = len(units["cfb"]) * held["c_unit"] + stray

    # pair coupling with the extracted wiring
    c_same = held["c_same"] + (wiring.get(("D1P", "INP"), 0.0) + wiring.get(("D1N", "INN"), 0.0)) / 2
    c_cross = held["c_cross"] + (wiring.get(("D1N", "INP"), 0.0) + wiring.get(("D1P", "INN"), 0.0)) / 2
    cgd_net = c_same - c_cross

    # node capacitance with the drains held, from the probe at 10 kHz
    total_10k = held["ctot_rel"] * cfb
    cp = total_10k - cgd_net * held["a1_10k"] - cin - cfb

    # first-stage output capacitance, from the currents at D1 at 1 MHz
    c_d1 = first_stage_capacitance(held, cgd_net)

    # Offsets in P1 and P2: their mean is the chopped part, half their
    # difference the second stage's through A1.  A sample run holds P1
    # alone, which differs from the chopped part by that term (a few uV).
    vos_p1 = held["vod_p1"] / held["a0"] - held["vid_p1"]
    vos_p2 = held["vod_p2"] / -held["a0"] - held["vid_p2"] if nominal else vos_p1

    params = {
        "f_chop_hz": F_CHOP,
        "cin_f": cin,
        "cfb_f": cfb,
        "cp_f": cp,
        "cgd_net_f": cgd_net,
        "a1_v_per_v": held["a1"],
        "a0_v_per_v": held["a0"],
        "gm1_s": held["gm1"],
        "c_d1_f": c_d1,
        "gbw_hz": held["gbw"],
        "vos_ota_v": (vos_p1 + vos_p2) / 2,
        "vos_stage2_v": (vos_p1 - vos_p2) / 2,
        "r_bridge_ohm": BRIDGE_ARM / 2,
        "r_chin_ohm": held["r_chin"],
        "c_in_charge_f": held["c_in_charge"],
        "r_chfb_ohm": held["r_chfb"],
        "c_fb_charge_f": held["c_fb_charge"],
        "full_scale_out_v": len(units["cin"]) / len(units["cfb"]) * FULL_SCALE_IN,
    }
    extra = {"vos_p1_v": vos_p1, "idd_held_a": held["idd_held"]}
    if nominal:
        low, high = held["f_100k"], held["f_316k"]
        if abs(low / 1e5 - 1) > 1e-6 or abs(high / 10**5.5 - 1) > 1e-6:
            raise MeasurementError("the noise sweep is off its grid")
        # W^2 (1 + fc/f) through the held density at 100 kHz and 316 kHz,
        # the harmonics that carry most of the folded noise
        white_sq = (held["vn_316k"] ** 2 * high - held["vn_100k"] ** 2 * low) / (high - low)
        if not white_sq > 0:
            raise MeasurementError("the held noise gives no white floor")
        params["vn_white_v_per_rthz"] = math.sqrt(white_sq)
        params["vn_corner_hz"] = max(0.0, held["vn_100k"] ** 2 * low / white_sq - low)
    return params, extra


def first_stage_capacitance(held, cgd_net, frequency=1e6):
    """Differential capacitance that CHmid reverses at each edge.

    KCL at the first-stage outputs, with V_S, V_D and V_G2 the differential
    voltages of the gates, D1 and the second-stage gates:

    -gm1 V_S + jw Cgd_net V_S - V_D (1/R1 + jw C_D1) = (V_D - V_G2) / R_mid

    R1 = A1 / gm1 comes from DC.  The real and imaginary parts give R_mid
    and C_D1.
    """
    omega = 2 * math.pi * frequency
    gate = complex(held["vs_re"], held["vs_im"])
    drain = complex(held["vd_re"], held["vd_im"])
    second = complex(held["vg_re"], held["vg_im"])
    known = -held["gm1"] * gate + 1j * omega * cgd_net * gate - drain * held["gm1"] / held["a1"]
    across = drain - second
    # across g_mid + j w C_D1 drain = known
    matrix = np.array([[across.real, -omega * drain.imag], [across.imag, omega * drain.real]])
    conductance, capacitance = np.linalg.solve(matrix, [known.real, known.imag])
    if not conductance > 0 or not capacitance > 0:
        raise MeasurementError(f"first-stage output gives R_mid {1 / conductance:g} ohm and "
                               f"C_D1 {capacitance:g} F")
    return float(capacitance)


def swing_parameters(folder, header, netlist, vdd):
    reach = 0.0115 * vdd
    deck = SWING.format(header=header, netlist=netlist, start=f"{-reach:.6g}",
                        stop=f"{reach:.6g}", step=f"{reach / 24:.6g}")
    run_deck(folder, "swing", deck, [])
    high, low = swing_edges(folder / "swing.dat")
    return {"swing_high_v": high, "swing_low_v": low}


def reference_gain(folder, header, netlist, vdd):
    """Whole-IP gain at +5 mV and -5 mV, and the supply currents."""
    deck = GAIN.format(header=header, netlist=netlist, afe=ROOT / "analog" / "fes_afe.spice",
                       period=f"{1 / F_CHOP:g}", vin=f"{FULL_SCALE_IN:g}")
    times = run_deck(folder, "gain", deck, ["t_rel", "t_run", "t_flip", "r_up", "r_lo"])
    time, wave = fesmeas.read_wrdata(folder / "gain.dat", ["outd", "i_ip"])
    period = 1 / F_CHOP
    positive = fesmeas.period_average(time, wave["outd"], times["t_flip"], period, 2)
    negative = fesmeas.period_average(time, wave["outd"], time[-1], period, 2)
    vin_positive = fesmeas.bridge_open_circuit(vdd, times["r_up"], times["r_lo"], 5e3, 5e3)
    vin_negative = fesmeas.bridge_open_circuit(vdd, times["r_lo"], times["r_up"], 5e3, 5e3)
    gain = fesmeas.gain_db(positive, negative, vin_positive, vin_negative)

    active = fesmeas.period_average(time, wave["i_ip"], time[-1], period, 2)
    powerdown = fesmeas.window_average(time, wave["i_ip"], 0.5 * times["t_rel"], times["t_rel"])
    after = (time > times["t_rel"]) & (wave["i_ip"] > 0.95 * active)
    if not after.any():
        raise MeasurementError("the supply current never reaches 95 % of its active value")
    bias_start = time[after][0] - times["t_rel"]
    return gain, {"i_active_a": active, "i_powerdown_a": powerdown, "bias_start_s": bias_start}


def injection_charge(folder, header, netlist, vdd):
    """Differential charge that CHin pushes back into the bridge each
    period, out of INP less out of INN, over the last two periods.

    The plates' differential, demodulated, is s(t)(V_AP - V_AN), and with
    each plate on INP or INN through R_s this is the bridge's drop
    -R_s (i_INP - i_INN) in either phase.  So the plain average of the pin
    currents, not a demodulated one, gives the input error.
    """
    deck = INJECTION.format(header=header, netlist=netlist, period=f"{1 / F_CHOP:g}",
                            bridge_arm=f"{BRIDGE_ARM:g}")
    run_deck(folder, "injection", deck, [])
    time, wave = fesmeas.read_wrdata(folder / "injection.dat", ["i_diff", "phase"])
    if wave["phase"].max() < 0.9 * vdd or wave["phase"].min() > 0.1 * vdd:
        raise MeasurementError("the chopper phases did not switch in the injection run")
    period = 1 / F_CHOP
    return -fesmeas.period_average(time, wave["i_diff"], time[-1], period, 2) * period


def rrl_parameters(folder, vdd):
    """Gm3's offset, Gm4 over gm1, the integrator's drift and rate, and
    the supply currents of fes_rrl and Gm4.

    The rate deck reads CRP-CRN late in P2: dV_0 over a period with the
    outputs still, then the change a period with a square-wave ripple of
    amplitude A, which is dV_0 - k_rrl A.
    """
    period = 1 / F_CHOP
    offset = run_file_deck(folder, "rrl_vos3", {}, ["vos3", "cr_cm", "i_itst", "t_read"])
    # ITST carries I0/4, near 0.25 uA at every corner, so far less means a bias left off
    if not offset["i_itst"] > 0.05e-6:
        raise MeasurementError(f"the bias gives {offset['i_itst']:g} A at ITST in the offset deck")
    # REF spans 0.23 V to 0.39 V over the corners
    if not CR_LEVELS[0] < offset["cr_cm"] < CR_LEVELS[1]:
        raise MeasurementError(f"CRP and CRN sit at {offset['cr_cm']:g} V in the offset deck, "
                               f"outside {CR_LEVELS[0]:g} V to {CR_LEVELS[1]:g} V")

    transconductance = run_file_deck(folder, "gm4", {"cr_cm": offset["cr_cm"]},
                                     ["gm4_ratio", "i_tail4"])
    if not transconductance["gm4_ratio"] > 0:
        raise MeasurementError(f"gm4/gm1 is {transconductance['gm4_ratio']:g}")

    times = run_file_deck(folder, "rrl_rate", {"tclk": period, "aripple": RIPPLE_AMPLITUDE},
                          ["t_en", "t_r0", "t_r1", "t_r2", "t_r3"])
    time, wave = fesmeas.read_wrdata(folder / "rrl_rate.dat", ["vd", "i_rrl", "p1", "rrlen"])
    if time[-1] < times["t_r3"]:
        raise MeasurementError("the rate run ends before its last read")
    if wave["p1"].max() < 0.9 * vdd or wave["p1"].min() > 0.1 * vdd:
        raise MeasurementError("the chopper phases did not switch in the rate run")
    enabled = time[wave["rrlen"] > vdd / 2]
    if not len(enabled) or enabled[0] > times["t_r0"] - period / 2:
        raise MeasurementError("RRLEN does not rise ahead of the rate run's first read")
    read = {name: float(np.interp(times[name], time, wave["vd"]))
            for name in ("t_r0", "t_r1", "t_r2", "t_r3")}
    drift = read["t_r1"] - read["t_r0"]
    with_ripple = (read["t_r3"] - read["t_r1"]) / 2
    k_rrl = (drift - with_ripple) / RIPPLE_AMPLITUDE
    if not k_rrl > 0:
        raise MeasurementError(f"the integrator's rate against ripple is {k_rrl:g}, not a loop")
    block_current = fesmeas.period_average(time, wave["i_rrl"], times["t_r3"], period, 1)
    return {
        "k_rrl_per_period": k_rrl,
        "drift_rrl_v": drift,
        "vos3_v": offset["vos3"],
        "gm4_ratio": transconductance["gm4_ratio"],
    }, {
        "i_rrl_block_a": block_current,
        "i_tail4_a": transconductance["i_tail4"],
        "cr_cm_v": offset["cr_cm"],
    }


def wake_edges():
    text = (ROOT / "rtl" / "fes_ctrl.sv").read_text()
    match = re.search(r"WAKE_EDGES\s*=\s*(\d+)", text)
    if not match:
        raise MeasurementError("rtl/fes_ctrl.sv sets no WAKE_EDGES")
    return int(match.group(1))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        seed = os.environ["SIGNOFF_SEED"] or "none"
    except (KeyError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    try:
        spiceinit(folder)
        sample = is_mismatch(header)
        # signoff sets SIGNOFF_SEED for a mismatch sample and leaves it
        # empty in a nominal run, whose header still carries seed=1.
        if sample != (seed != "none"):
            raise MeasurementError(f"header and SIGNOFF_SEED ({seed}) disagree on mismatch")
        vdd = header_vdd(header)
        print(f"run: {'mismatch sample' if sample else 'nominal'}, seed {seed}, vdd {vdd:g} V")

        params, extra = block_parameters(folder, header, netlist, nominal=not sample)
        params.update(swing_parameters(folder, header, netlist, vdd))

        # the plain decks include the corner's header and the cells
        (folder / "header.inc").write_text(header)
        (folder / "cells.inc").write_text(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        loop, rrl_currents = rrl_parameters(folder, vdd)
        params.update(loop)

        # Mismatch samples hold block runs only, so the whole-IP reference
        # runs in the nominal run alone.
        if sample:
            ripple_params = {key: params[key] for key in model.RIPPLE_KEYS}
            model.write_parameters(folder / "model_params.txt", ripple_params,
                                   f"model parameters, mismatch sample, seed {seed}")
            read = model.read_parameters(folder / "model_params.txt", model.RIPPLE_KEYS)
            result = model.evaluate_ripple(read)
        else:
            gain_ref, currents = reference_gain(folder, header, netlist, vdd)
            params.update(currents)
            params["dq_chin_c"] = injection_charge(folder, header, netlist, vdd)
            params.update({
                "duty": 0.5,
                "vdd_v": vdd,
                "temperature_k": header_temperature(header),
                "i_rrl_block_a": rrl_currents["i_rrl_block_a"],
                "i_tail4_a": rrl_currents["i_tail4_a"],
                "reset_max_s": wake_edges() / F_CHOP,
                "settle_tolerance": SETTLE_TOLERANCE,
                "awake_s": AWAKE,
                "window_s": WINDOW,
            })
            model.write_parameters(folder / "model_params.txt", params,
                                   f"model parameters, nominal, seed {seed}")
            read = model.read_parameters(folder / "model_params.txt", model.REQUIRED)
            result = model.evaluate(read)

        # ---- figures ----
        print_figure("vos_ota_mv", read["vos_ota_v"] * 1e3)
        print_figure("vos_ota_p1_mv", extra["vos_p1_v"] * 1e3)
        print_figure("swing_high_v", read["swing_high_v"])
        print_figure("swing_low_v", read["swing_low_v"])
        print_figure("beta", result["beta"])
        print_figure("tau_us", result["tau_s"] * 1e6)
        print_figure("ripple_peak_v", result["ripple_peak_v"])
        print_figure("swing_margin_v", result["swing_margin_v"])
        print_figure("k_rrl", read["k_rrl_per_period"])
        print_figure("gm4_ratio", read["gm4_ratio"])
        print_figure("tau_rrl_periods", result["tau_rrl_periods"])
        print_figure("vos3_mv", read["vos3_v"] * 1e3)
        print_figure("chr_injection_mv", result["injection_v"] * 1e3)
        print_figure("ripple_floor_mv", result["ripple_floor_v"] * 1e3)
        print_figure("ripple_read_mv", result["ripple_read_v"] * 1e3)
        print_figure("cr_cm_v", rrl_currents["cr_cm_v"])
        if not sample:
            print_figure("a0_db", 20 * math.log10(read["a0_v_per_v"]))
            print_figure("cp_pf", read["cp_f"] * 1e12)
            print_figure("cgd_net_ff", read["cgd_net_f"] * 1e15)
            print_figure("c_d1_pf", read["c_d1_f"] * 1e12)
            print_figure("a1_held", read["a1_v_per_v"])
            print_figure("a1_chopped", result["a1_chopped"])
            print_figure("settled_gain_db", result["settled_gain_db"])
            print_figure("input_loss_pct", result["input_loss"] * 100)
            print_figure("feedback_loss_pct", result["feedback_loss"] * 100)
            print_figure("gain_ref_db", gain_ref)
            print_figure("gain_db", result["gain_db"])
            print_figure("vos_residual_uv", result["vos_residual_v"] * 1e6)
            print_figure("vn_white_nv", read["vn_white_v_per_rthz"] * 1e9)
            print_figure("vn_chopped_nv", result["vn_chopped_v_per_rthz"] * 1e9)
            print_figure("vn_gm4_nv", result["vn_gm4_v_per_rthz"] * 1e9)
            print_figure("gm4_noise_pct", result["gm4_noise_share"] * 100)
            print_figure("i_rrl_ua", result["i_rrl_a"] * 1e6)
            print_figure("p_rrl_uw", result["p_rrl_w"] * 1e6)
            print_figure("t_wake_us", result["t_wake_s"] * 1e6)
            print_figure("p_active_uw", result["p_active_w"] * 1e6)
            print_figure("p_window_uw", result["p_window_w"] * 1e6)
            print_figure("gain_err_db", abs(result["gain_db"] - gain_ref))
    except (MeasurementError, model.ParameterError, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
