# feschop

feschop is a chopper-stabilized, capacitively coupled instrumentation
amplifier for the 5 kohm resistive bridge of a duty-cycled pressure sensor,
on IHP SG13G2 (sg13_lv MOS, cap_cmim and rppd, 1.08 V to 1.32 V, -40 C to
85 C). Its gain of 40 dB is the ratio of 100 unit input capacitors to one
feedback unit. A weak-inversion constant-gm reference biases it, so the
input pair's gm is a size ratio over one rppd resistor and holds over
temperature. In each 1 ms window the amplifier wakes from power-down,
settles within 50 us, is read and powers down again. A production tester
drives its test mode, which applies a known charge step through the input
chopper.

Every analog block is transistors on the kit and the sequencer is
SystemVerilog, simulated together in ngspice with Icarus. The OTA core
(fes_ota) is drawn from the kit's PCells by a script, and every row of the
amplifier simulates its extracted netlist. The other blocks are
schematics. The sequencer also goes through the kit's stock OpenROAD flow,
and a Python model of the amplifier (model/) takes its parameters from
block simulations at each corner. doc/datasheet.rst is the datasheet.

## 1. Block diagram

The signal path and the blocks that drive it are shown below.

```
  bridge    CHin                Cin = 100 Cu       fes_ota
  INP ───┬─[chopper   ]── AP ──||── SP ──┬──(+) PMOS pair, CHmid,       ┌── OUTP ── 2 pF
  INN ───┴─[and short ]── AN ──||── SN ──┼──(-) Miller stage, CMFB ─────┼── OUTN ── 2 pF
                                         │      SENP, SENN ◄── OUTP, OUTN
      SP, SN, FP, FN ─[RS]─ VCMI         └──||── FP ─[CHfb chopper]─────┘
                                         Cfb = Cu
                                                Gm4 on D1P, D1N ◄── CRP, CRN ◄──┐
  fes_rrl     OUTP, OUTN ──||── Cs ──[CHr]── Gm3 with Cint and CMFB ──► CRP, CRN ┘

  fes_bias    reference, start-up, power-down ──► VBP, VBN, VCMI, ITST
  fes_clkgen  CLK, CHEN, PD ──► P1 P1B P2 P2B (non-overlapping) ──► CHin, CHmid, CHfb, CHr
  fes_ctrl    CLK, PD, TSTB ──► RST, SHRT, CHEN, BUSY, RRLEN
  fes_tmux    ATEST ◄── OUTP (TSEL high) or ITST (TSEL low)
```

The ripple-reduction loop senses the chopper ripple through Cs,
demodulates it with CHr on the chopper phases, integrates it in Gm3 and
Cint, and feeds a correcting current through Gm4 into the first-stage
outputs of fes_ota ahead of CHmid, where the input pair's offset current
is DC. The loop has no pin. RRLEN from fes_ctrl releases it two CLK
periods after each wake reset.

The blocks and their files are listed in the table below.

| Cell       | File                    | Contents                                                          |
|------------|-------------------------|-------------------------------------------------------------------|
| fes_bias   | analog/fes_bias.spice   | constant-gm reference, start-up leg, power-down clamps, VCMI follower, test copy I0/4 |
| fes_ota    | analog/fes_ota.spice    | PMOS input pair, CHmid, Miller stage, CMFB with VCMO, Cgd neutralisation, Gm4 |
| fes_rrl    | analog/fes_rrl.spice    | Cs, CHr, integrator Gm3 with Cint and its CMFB, reset and hold switches |
| fes_inet   | analog/fes_inet.spice   | CHin, Cin, Cfb, CHfb, RS and the switch gating                    |
| fes_clkgen | analog/fes_clkgen.spice | non-overlapping phases, held in P1 when CHEN is low or PD is high |
| fes_tmux   | analog/fes_tmux.spice   | transmission-gate mux to ATEST                                    |
| fes_afe    | analog/fes_afe.spice    | analog top, instances only                                        |
| fes_ctrl   | rtl/fes_ctrl.sv         | wake reset, strobe synchroniser, test sequencer and RRLEN         |
| feschop    | analog/feschop.spice    | fes_afe with fes_ctrl through d_cosim and the kit's buffers       |

The capacitor units of fes_inet are written by analog/gen_inet_caps.py
between the markers in that file. The layout of fes_ota is written by
layout/fes_ota.py, and doc/fes_ota_layout.png is drawn from it by
layout/plot_layout.py.

## 2. Pins

The pins of feschop are listed in the table below. The plan's port table
is changed in one place: feschop and fes_ctrl gain BUSY, so that a tester
can tell which state of the test sequence it reads.

| Pin   | Direction | Function                                                                  |
|-------|-----------|---------------------------------------------------------------------------|
| VDD   | supply    | 1.08 V to 1.32 V                                                          |
| VSS   | supply    | ground                                                                    |
| INP   | input     | bridge output, positive                                                   |
| INN   | input     | bridge output, negative                                                   |
| OUTP  | output    | output, positive, 2 pF load                                               |
| OUTN  | output    | output, negative, 2 pF load                                               |
| CLK   | input     | chopper and sequencer clock, 100 kHz, duty 50 % +/- 0.4 %                |
| PD    | input     | power-down, high; its fall starts a window                               |
| TSTB  | input     | test strobe, rising edge, high and low for at least 2 CLK periods        |
| TSEL  | input     | ATEST select: high for OUTP, low for the bias test current. The offset figures hold with TSEL low. |
| ATEST | output    | analog test pin, for a 10 pF and 1 Mohm tester load                     |
| BUSY  | output    | high while PD is high, in the wake reset and in the test sequence; low in normal mode |

The CLK duty tolerance comes from the residual offset budget. The summing
nodes have no DC restore, so a duty D leaves 1.1 Vos (2D - 1) of the OTA
offset Vos at the input. At the 2.5 mV OTA offset limit, 0.4 % adds 22 uV
to the 25 uV that the design leaves.

The outputs of fes_ctrl stay inside the IP and drive the analog blocks as
listed in the table below. Each is a register that PD sets or clears, so no
decode glitch reaches a switch, and each passes a kit sg13g2_buf_2.

| Signal | Drives                                                | High                                                                 |
|--------|-------------------------------------------------------|----------------------------------------------------------------------|
| RST    | RS in fes_inet                                        | while PD is high and in every wake reset                             |
| SHRT   | the input short of CHin in fes_inet                   | while PD is high, in every wake reset, in SHORT and in STOP          |
| CHEN   | fes_clkgen                                            | at all times except in STOP and STEP                                 |
| BUSY   | the BUSY pin                                          | while PD is high, in every wake reset and in SHORT, STOP and STEP    |
| RRLEN  | the integrator of the ripple-reduction loop, through the last port of fes_afe | in normal mode from two CLK periods after each wake reset ends |

## 3. Operation

PD high holds the amplifier in power-down, with the integrator of the
ripple-reduction loop reset. After PD falls, the wake reset holds the
inputs shorted and the summing nodes and Cfb on VCMI until the second
rising CLK edge, which is 10 us to 20 us later. The amplifier then runs in
normal mode, and the period-averaged output reaches 1 % of its final value
within 50 us of the release. RRLEN rises on the second CLK edge after the
wake reset ends, and the integrator runs from then on. Until then its input
is open and it holds its reset level, so the output step of the release
puts no charge on it. The integrator follows the modes as listed below.

| Mode                                                | BUSY | RRLEN | Integrator                          |
|-----------------------------------------------------|------|-------|-------------------------------------|
| Power-down (PD high)                                | high | low   | reset, CRP = CRN                    |
| Wake reset                                          | high | low   | input open, held at its reset level |
| Two CLK periods after the wake reset                | low  | low   | input open, held                    |
| Normal mode from then on                            | low  | high  | input on CHr, integrates            |
| Test sequence and its closing reset                 | high | low   | input open, CRP and CRN held        |
| Two CLK periods after the closing reset             | low  | low   | input open, CRP and CRN held        |

A rising edge of TSTB in normal mode starts one test sequence. TSTB passes
a two-flop synchroniser that samples it on every rising CLK edge, so it
must stay high and low for at least two CLK periods. A sequence starts when
TSTB is sampled low on the edge that begins normal mode, or on a later edge
in normal mode, and high on the next edge. Normal mode begins on the second
rising CLK edge after PD falls, and again 14 CLK periods after BUSY rises
in a test sequence. A strobe that is already high at release, or that
rises during the reset or a sequence, therefore starts nothing, and TSTB
must fall and rise again in normal mode. A strobe that rises within the
synchroniser's setup and hold times of the edge that begins normal mode
may start a sequence or not. BUSY rises on the CLK edge that starts SHORT,
two to three periods after the strobe rises. SHORT, STOP and STEP last
N_T = 4 CLK periods each, and the sequence closes with the two-period wake
reset, as listed below.

| State  | CLK periods after BUSY rises | CHin                 | CHfb and CHmid | RRLEN | Read                        |
|--------|------------------------------|----------------------|----------------|-------|-----------------------------|
| SHORT  | 0 to 4                       | AP and AN on INN     | chop           | low   |                             |
| STOP   | 4 to 8                       | AP and AN on INN     | held in P1     | low   | in the period from 7 to 8   |
| STEP   | 8 to 12                      | AP on INP, AN on INN | held in P1     | low   | in the period from 11 to 12 |
| reset  | 12 to 14                     | AP and AN on INN     | RS on          | low   |                             |
| normal | 14 to 16                     | chop                 | chop           | low   |                             |
| normal | from 16                      | chop                 | chop           | high  |                             |

BUSY falls when normal mode resumes. The test gain is the STEP reading less
the STOP reading, over the tester's 2.5 mV step. Through ATEST (TSEL high)
the tester reads OUTP alone, which moves by half of the differential step.
RRLEN falls on the edge that starts SHORT, so the correction found in
normal mode is held through the test step.

A sequence that starts before RRLEN rises keeps it low. When TSTB is
sampled low on the edge that begins normal mode and high on the next,
SHORT begins three edges after the one that begins normal mode, one edge
after RRLEN would rise, and RRLEN does not rise. A strobe first sampled
high two edges after the one that begins normal mode starts SHORT four
edges after it, and RRLEN is high for the two periods between.

PD must be high while VDD ramps up, and only that power-up is guaranteed.
Only PD resets fes_ctrl, and every flop, the synchroniser's included, can
power up at any value. With PD low from power-up the sequencer may
therefore run one test sequence with TSTB never high, for example when it
powers up in normal mode with a rising sample in its synchroniser. From
every power-up state with PD low, the unused state codes included, it runs
at most one test sequence. A sequencer that powers up in normal mode and
runs no sequence stays there, and RRLEN is high within two CLK periods.
Every other power-up state, and one in normal mode that runs the sequence,
reaches normal mode through the wake reset within 16 CLK periods, or
within 14 when no sequence runs.

## 4. Results

The figures below come from the sign-off runs `signoff run
signoff/fes_ota.toml` and `signoff run signoff/feschop.toml` made by
`.ci/run` on a clean clone on 2026-12-26 (commit 9f81ad6). fes_ota.toml
ended in SIGNOFF PASS and feschop.toml in SIGNOFF OPEN, with only the rows
of signoff/pending open. The Source column says what each row simulated
or measured:

- extracted OTA: the whole amplifier, or fes_ota with fes_bias, with the
  drawn OTA core as extracted by signoff (Magic, wiring capacitance) and
  every other block, fes_rrl included, as its schematic;
- schematic: blocks that hold no part of fes_ota, simulated as schematics;
- model: the Python model, with its parameters from block simulations at
  the same corner (extracted OTA, other blocks as schematics);
- layout: the drawn GDS of fes_ota, measured by the project's own rule
  script;
- RTL: the sequencer's SystemVerilog in Icarus;
- routed: fes_ctrl after the OpenROAD flow, its timing in OpenROAD and its
  gate netlist in Icarus.

The corner is the worst of the locked corners (tt; ss_cold and ss_hot at
1.08 V; ff_hot at 1.32 V) unless the row names one, and mismatch rows read
ten fixed-seed samples at each corner.

| Figure                                      | Limit            | Value          | Corner             | Source        |
|---------------------------------------------|------------------|----------------|--------------------|---------------|
| Input white noise (choppers held, folded)   | 40 nV/rtHz (stretch 25) | 23.8 nV/rtHz   | ss_hot             | extracted OTA |
| Input white noise at the typical corner     | none             | 20.2 nV/rtHz   | tt                 | extracted OTA |
| Noise efficiency factor, vn sqrt(Itot / (UT 4kT)) | none             | 6.1            | tt                 | extracted OTA |
| Residual input offset, every sample, TSEL low | 50 uV (stretch 10) | 2.73 uV        | ss_hot sample 6    | extracted OTA |
| Residual offset, CLK duty 50.4 %, TSEL low  | 50 uV            | 1.54 uV        | tt sample 10       | extracted OTA |
| OTA input offset, every sample, fes_bias bias | 2.5 mV           | 0.56 mV        | ss_cold sample 4   | extracted OTA |
| That offset after a held transient, change  | 25 uV            | 0.12 uV        | ss_hot sample 10   | extracted OTA |
| OTA open-loop gain                          | 72 dB            | 73.4 dB        | ff_hot             | extracted OTA |
| Closed-loop gain at +/-5 mV                 | 39.2 to 40.4 dB  | 39.77 to 39.89 dB | ss_hot, ff_hot     | extracted OTA |
| Gain at full scale, every sample            | 39.2 to 40.4 dB  | 39.79 to 39.82 dB | ss_cold            | extracted OTA |
| Wake-up to 1 %                              | 50 us            | 42.6 us        | ss_hot             | extracted OTA |
| Wake-up after the longer reset, every sample | 50 us            | 43.0 us        | ss_cold sample 5   | extracted OTA |
| Gain read after wake-up                     | 39.2 to 40.4 dB  | 39.77 to 39.89 dB | ss_hot, ff_hot     | extracted OTA |
| Gain read in the second of two windows      | 39.2 to 40.4 dB  | 39.87 dB       | tt                 | extracted OTA |
| Active power                                | 60 uW            | 46.0 uW        | tt                 | extracted OTA |
| Power-down current of the whole IP          | 50 nA (plan's aim at tt) | 14 nA          | tt                 | extracted OTA |
| Input-pair gm over its typical value        | 0.75 to 1.25     | 0.87 to 1.16   | ss_hot, ff_hot     | extracted OTA |
| Test-mode gain less normal gain             | 0.5 dB           | 0.33 dB        | ff_hot             | extracted OTA |
| Phase margin, differential loop             | 45 deg           | 88.3 deg       | ff_hot             | extracted OTA |
| Phase margin, common-mode loop (ATEST load) | 45 deg           | 48.4 deg       | ff_hot             | extracted OTA |
| Loop bench point, move over a held transient | 1 mV             | 0.4997 mV      | ss_cold            | extracted OTA |
| Ripple peak at rest, every sample           | 2 mV (goal 1), pending | 2.76 mV        | ff_hot sample 3    | extracted OTA |
| Square-wave part of that ripple             | none             | 0.24 mV        | ss_hot sample 10   | extracted OTA |
| Ripple peak at full scale                   | 2 mV, pending    | 47.5 mV        | tt                 | extracted OTA |
| Ripple peak at full scale, every sample     | 2 mV, pending    | 49.2 mV        | ss_cold sample 3   | extracted OTA |
| Square-wave part at full scale              | none             | 0.28 mV        | ss_cold sample 10  | extracted OTA |
| Loop convergence, every sample              | 1                | 0.18           | ss_hot sample 10   | extracted OTA |
| Integrator rate over 4 Cs/Cint              | 0.7 to 1.3       | 0.93 to 0.96   | ss_hot, ff_hot     | schematic     |
| Phase margin, integrator CMFB               | 45 deg           | 53.2 deg       | ff_hot             | schematic     |
| Gm4 over the input pair's gm                | 0.0167           | 0.0144         | ss_hot             | extracted OTA |
| Loop and Gm4 current                        | 3 uA (plan's budget at tt) | 2.87 uA        | tt                 | model         |
| Loop time constant                          | 1.3 periods (budget) | 1.28 periods   | ss_hot             | model         |
| Input noise of Gm4                          | none             | 1.62 nV/rtHz   | ss_hot             | model         |
| Model gain less the transistors' gain       | 0.3 dB           | 0.0237 dB      | ff_hot             | model         |
| Model closed-loop gain                      | 39.2 to 40.4 dB  | 39.77 to 39.86 dB | ss_hot, ff_hot     | model         |
| Swing left beyond full scale and the model's uncorrected ripple, every sample | 0 V              | 21 mV          | ss_hot sample 10   | model         |
| Model ripple after the loop, every sample   | none             | 1.48 mV        | ss_cold sample 6   | model         |
| Reference start-up                          | 10 us            | 2.3 us         | ss_cold            | schematic     |
| CHin on-resistance at 0.54 V                | 2 kohm           | 1.52 kohm      | ss_cold            | schematic     |
| Bias test current over I0/4 (ATEST load)    | 0.98 to 1.02     | 0.988 to 1.000 | ss_hot, ff_hot     | schematic     |
| N+ area to substrate tie (LU.b)             | 20 um            | 10.9 um        | none               | layout        |
| Wide-metal spacing violations               | 0                | 0              | none               | layout        |
| Sequencer bench failures (49,002 cycles)    | 0                | 0              | none               | RTL           |
| Outputs unknown after reset                 | 0                | 0              | none               | RTL           |
| Setup slack, slow and fast, 5 % derate      | 0 ns             | 3.78 ns        | slow               | routed        |
| Hold slack, slow and fast, 5 % derate       | 0 ns             | 0.110 ns       | fast               | routed        |
| Violations after detailed routing           | 0                | 0              | none               | routed        |
| Gate-level failures, codes 5 to 7 and sequences (77 cases) | 0                | 0              | none               | routed        |

Every locked row is met at every corner, on the extracted OTA wherever the
row holds fes_ota, and both stretch rows are met, the offset stretch with
TSEL low only. The project's rows are met too, apart from the ripple rows
at rest and at full scale. Their peak is a glitch in the first 0.3 us
after each chopper edge, of one sign at both edges of a period, which a
loop that demodulates on the chopper phases cannot reach, while the
square-wave part that the loop removes reads 0.24 mV at rest and 0.28 mV
at full scale. Both rows stand on signoff/pending with three recorded
attempts each (design notes, sections 9.5 and 9.6). The ripple goal of
1 mV at rest is printed as a stretch row and is missed by the same glitch.
The held decks ota_offset and stab check their operating points against a
held transient of 20 ms (design notes, section 3.14). The noise efficiency
factor takes vn from the noise bench and Itot = 38.30 uA from the power
bench at tt, with UT and 4kT at 27 C. The setup slack is that of the 5 ns
bound on PD and TSTB to the registers, the tightest path of a 10 us clock.
The four planted faults of the amplifier (cmfb_gain, cfb_two_units,
strobe_level, rrl_phase) and the layout fault of the OTA (pair_finger) are
caught. signoff/pending lists what is still open.

![Layout of fes_ota](doc/fes_ota_layout.png)

The drawn OTA core (doc/fes_ota_layout.png, drawn by `make layout-png` from
the GDS that `make layout` builds) is 79,124 um2 and passes the kit's DRC
and LVS in the run above. The input pair sits common-centroid and
interdigitated with dummies inside its guard ring, with Gm4 as a third
row on the same axis, and the loads, the second stage, the CMFB and Gm4's
sinks are placed in pairs about the vertical axis. `make layout` prints
each pair's strap and drop lengths.

The crossings of the specification's ranges are not locked corners, so
`make crossings` runs them outside the sign-off configuration, on the
schematic (configuration crossings/crossings.toml, 45 runs, one for each
block bench and crossing, the loop's rrl_loop and rrl_stab included).
Every run completed and every row met its limit in the last run, of
commit 1cc2d59 on 2026-12-26; design notes, section 5, gives each
figure's range.

| Crossing      | MOS | Supply | Temperature | rppd and cap_cmim |
|---------------|-----|--------|-------------|-------------------|
| ss_cold_typ   | ss  | 1.08 V | -40 C       | typical           |
| ff_hot_low    | ff  | 1.08 V | 85 C        | typical           |
| ff_cold_high  | ff  | 1.32 V | -40 C       | typical           |
| ss_bcs_cold   | ss  | 1.08 V | -40 C       | bcs               |
| ff_wcs_hot    | ff  | 1.32 V | 85 C        | wcs               |

The whole `.ci/run` of commit 9f81ad6 on a clean clone with an empty HOME
took 26.1 minutes on 8 cores and 178 CPU-minutes (the user time of
`time bash .ci/run`), under the 200 CPU-minutes that keep it within 120
minutes on 2 cores. The ripple-reduction loop lengthened every whole-IP
transient by about a fifth, and the whole-IP transient decks but the power
deck now run at reltol 1e-3, which saved about 40 % of each run (design
notes, section 3.13). The run of commit f4b6056, at 1e-4, took 31.5
minutes and 222 CPU-minutes, and that of commit 91c39c8 before the loop
26.2 minutes and 182 CPU-minutes. The run of commit 6d45191, whose decks
differ from those of 9f81ad6 in comments only, took 34.1 minutes and
228 CPU-minutes on a later machine of the same kind, over the budget, so
the budget stands on signoff/pending.

## 5. Use

The main job runs the wake bench at the typical corner: the amplifier
wakes at both PD phases with a 5 mV input, and the run prints t_wake_us and
the gain read after it (read_gain_db).

    make wake

The project's tests and the whole sign-off run with the command below,
which is what CI runs.

    bash .ci/run

The other targets are listed in the table below.

| Target                            | Does                                                                 |
|-----------------------------------|----------------------------------------------------------------------|
| `make sim BENCH=gain CORNER=ss_hot` | one bench at one corner                                            |
| `make layout`                     | writes build/layout/fes_ota.gds from layout/fes_ota.py               |
| `make layout-png`                 | redraws doc/fes_ota_layout.png from that GDS                         |
| `make rules`                      | the own LU.b and wide-metal spacing script on that GDS               |
| `make crossings`                  | block benches at the range crossings, record in build/crossings/record.md (about 12 minutes) |
| `make strobe_reset`               | whole IP at tt, TSTB rising 5 us after a release, record in build/strobe_reset.log |
| `make flow`                       | fes_ctrl through the OpenROAD flow and its gate-level bench, in build/flow (about 1 minute) |
| `make flow-window`                | window bench at tt with the routed sequencer on the kit's cell SPICE in place of d_cosim (about 25 minutes) |
| `make model-noise`                | 10 s seeded noise record of the model at tt, spectrum and 0.1 Hz to 10 Hz rms, in build/model |
| `make model-linearity`            | model's full-scale linearity from -5 mV to +5 mV at tt, in build/model |
| `make model-power`                | model's average power over a 1 ms window at each corner, in build/model |
| `make plots`                      | datasheet curves in doc/ from a whole sign-off run (RUN=its spec folder) |

The block benches ota_loop (in the amplifier's configuration), clkgen and
tmux have no row of their own there, so `signoff run` leaves them out and
they run only through `make sim`. `signoff run signoff/fes_ota.toml` checks
the drawn core alone: DRC, LVS, extraction, its open-loop gain and the own
rule rows. The crossings, strobe_reset, flow-window, model and plots
targets are not run in CI, and `make flow` runs in CI only as the flow
bench of `signoff run`.

## 6. Tools

The project needs the tools below. `.ci/run` checks for each and installs
make, pytest, NumPy and KLayout's Python module where they are missing.

| Tool                | Use                                                  |
|---------------------|------------------------------------------------------|
| `signoff`           | the project's sign-off: runs every bench and judges every row, DRC, LVS and extraction |
| ngspice 45          | every analog bench, with the kit's OSDI models       |
| Icarus Verilog 13   | the sequencer in d_cosim and its own benches         |
| KLayout 0.30 (Python) | the OTA layout script, its plot and the own rule script |
| IHP SG13G2 0.3.0    | under $PDK_ROOT                                       |
| Python 3.11, NumPy, pytest | post-processing, the command benches, the model and the tests |
| OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys, OpenROAD | the sequencer's flow, platform ihp-sg13g2 |
| matplotlib          | the datasheet curves and the model's noise spectrum, outside CI |

Only a run whose last line is SIGNOFF PASS is signed off. Until every
item of signoff/pending is closed, `signoff run` ends in SIGNOFF OPEN or
SIGNOFF FAIL.

## 7. Documents

doc/datasheet.rst is the datasheet, with its curves drawn by
doc/plots/plot_curves.py from a whole sign-off run. doc/design_review.rst
holds the findings of the plan's reviews and the runs that show each one
closed. doc/design_notes.rst records each design
failure met on the way, with its cause and fix, the crossings table and
the layout notes. doc/fes_ota_layout.png shows the drawn OTA core.
