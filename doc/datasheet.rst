=====================================================
feschop chopper-stabilized bridge amplifier datasheet
=====================================================

1. Description
==============

feschop is a chopper-stabilized, capacitively coupled instrumentation
amplifier for the 5 kohm resistive bridge of a duty-cycled pressure
sensor, on IHP SG13G2 (sg13_lv MOS, cap_cmim and rppd). Its gain of 40 dB
is the ratio of one hundred unit input capacitors to one feedback unit, so
it holds over process and temperature to the loop gain and the settling at
each chopper edge. The input chopper runs at 100 kHz and a second chopper
at the first-stage output of the OTA moves the input pair's offset and
1/f noise to the chopper frequency. A ripple-reduction loop senses the
offset's square wave at the output through sense capacitors, demodulates
it on the chopper phases, integrates it and feeds a correcting current
into the first-stage outputs, so the output carries well under a
millivolt of it.

A weak-inversion constant-gm reference biases the amplifier. Its current
I0 follows UT ln(8)/R (1.0 uA at tt), so the gm of every weak-inversion
pair is a size ratio over one rppd resistor. In each 1 ms window the amplifier wakes from power-down,
settles within 50 us, is read and powers down. A production tester reads
the gain through a charge step that the test sequencer applies to the
input capacitors.

The signal path and the blocks that drive it are shown below.

::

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

2. Pins
=======

The pins of feschop are listed in the table below.

======  =========  ==========================================================================
Pin     Direction  Function
======  =========  ==========================================================================
VDD     supply     1.08 V to 1.32 V
VSS     supply     ground
INP     input      bridge output, positive
INN     input      bridge output, negative
OUTP    output     differential output, positive, 2 pF load
OUTN    output     differential output, negative, 2 pF load
CLK     input      chopper and sequencer clock, 100 kHz
PD      input      power-down, active high; its fall starts a window
TSTB    input      test strobe, rising edge starts a test sequence
TSEL    input      ATEST select: high for OUTP, low for the bias test current. The offset
                   figures hold with TSEL low.
ATEST   output     analog test pin, for a 10 pF and 1 Mohm tester load
BUSY    output     high in power-down, in the wake reset and in a test sequence
======  =========  ==========================================================================

3. Operating conditions
=======================

Every figure of this datasheet holds within the conditions below.

==========================================  ===============================================
Condition                                   Value
==========================================  ===============================================
Supply VDD                                  1.08 V to 1.32 V
Temperature                                 -40 C to 85 C
Bridge                                      5 kohm arms, full scale +/-5 mV open circuit
CLK frequency                               100 kHz
CLK duty cycle                              50 % +/- 0.4 %
CLK, PD, TSTB and TSEL source               1 kohm, edges of 1 ns
PD during the VDD ramp                      high
TSTB high time and low time                 at least 2 CLK periods
Test step at INP and INN                    2.5 mV open circuit, 2.5 kohm a side
Output load                                 2 pF a side to VSS
ATEST load                                  10 pF and 1 Mohm to VSS
==========================================  ===============================================

The CLK duty tolerance comes from the residual offset. The summing nodes
have no DC restore, so a duty D leaves 1.1 Vos (2D - 1) of the OTA offset
Vos at the input. At the 2.5 mV limit of the OTA offset, 0.4 % adds 22 uV.
TSTB passes a two-flop synchroniser on the rising CLK edge, which sets
its high and low times. PD is the only reset of the sequencer, so it must
be high while VDD ramps.

4. Electrical characteristics
=============================

The runs that give the figures of this section are listed in the table
below.

====  ==========================================================================================
Run   What was run
====  ==========================================================================================
R1    ``signoff run signoff/feschop.toml`` and ``signoff/fes_ota.toml`` in ``.ci/run`` on a clean
      clone, commit 9f81ad6, 2026-12-26: every row on the extracted fes_ota with the other
      blocks, fes_rrl included, as schematics
R2    ``signoff sim signoff/feschop.toml`` with the benches of R1 and ``--schematic``: the same
      benches with fes_ota as its schematic, not run for this commit, so its column reads
      not run
R3    the model bench of run R1 (``benches/model_bench.py``): the Python model with its
      parameters from block simulations at the same corner
R4    the long-record targets ``make model-noise``, ``model-linearity`` and ``model-power``,
      outside CI, commit a257d60, 2026-12-25, before the ripple-reduction loop: the model with
      its parameters from nominal runs of the model bench at each corner
====  ==========================================================================================

The characteristics are listed in the table below. A value is the worst of
the four locked corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C,
ss_hot at 1.08 V and 85 C, ff_hot at 1.32 V and 85 C) unless a corner is
named, and mismatch rows take the worst of ten fixed-seed samples at each
corner. The schematic column shows what the drawn OTA core costs.

==============================================  ===================  ================  ==============  ================  =======
Parameter                                       Limit                Extracted (R1)    Schematic (R2)  Model (R3)        Unit
==============================================  ===================  ================  ==============  ================  =======
Closed-loop gain at +/-5 mV                     39.2 to 40.4         39.77 to 39.89    not run         39.77 to 39.86    dB
Model gain less transistors' gain               0.3 max              n/a               n/a             0.0096 to 0.0237  dB
Gain at full scale, every sample, ss_cold       39.2 to 40.4         39.79 to 39.82    not run         n/a               dB
Full-scale nonlinearity, tt                     none                 not run           not run         0.0061 (R4)       % of FS
Input white noise, folded                       40 max (25 stretch)  18.8 to 23.8      not run         18.7 to 23.7      nV/rtHz
Input noise, 0.1 Hz to 10 Hz, tt                none                 not run           not run         62.7 (R4)         nV rms
Input noise of Gm4, in the above                none                 n/a               n/a             1.28 to 1.62      nV/rtHz
Residual input offset, every sample, TSEL low   50 max (10 stretch)  2.73              not run         n/a               uV
Residual offset, nominal devices                none                 n/a               n/a             -0.78 to -0.32    uV
Residual offset, CLK duty 50.4 %, tt, TSEL low  50 max               1.54              not run         n/a               uV
OTA input offset, every sample                  2.5 max              0.56              not run         n/a               mV
Ripple peak at rest, every sample               2 max (pending)      2.76              not run         n/a               mV
Square-wave ripple at rest, every sample        none                 0.24              not run         1.48              mV
Ripple before the loop, every sample            none                 n/a               n/a             76.8              mV
Ripple peak at full scale                       2 max (pending)      44.9 to 47.5      not run         n/a               mV
Square-wave ripple at full scale                none                 0.28              not run         n/a               mV
Loop convergence, every sample                  1 max                0.18              not run         n/a
Loop time constant                              1.3 max (budget)     n/a               n/a             0.88 to 1.28      periods
Integrator rate over 4 Cs/Cint (sch.)           0.7 to 1.3           0.93 to 0.96      n/a             n/a
Integrator CMFB phase margin (sch.)             45 min               53.2 to 62.5      n/a             n/a               deg
Gm4 over the input pair's gm                    0.0167 max           0.0137 to 0.0144  not run         n/a
Swing beyond full scale and ripple              0 min                n/a               n/a             21                mV
OTA open-loop gain, choppers held               72 min               73.4 to 81.3      not run         n/a               dB
Wake-up to 1 %, 5 mV input                      50 max               37.6 to 42.6      not run         37.1 to 42.0      us
Wake-up, longer reset, every sample, ss_cold    50 max               41.0 to 43.0      not run         n/a               us
Gain read after wake-up                         39.2 to 40.4         39.77 to 39.89    not run         n/a               dB
Gain read in the second window, tt              39.2 to 40.4         39.87             not run         n/a               dB
Active power, tt                                60 max               46.0              not run         46.0              uW
Loop and Gm4 power, tt                          none                 n/a               n/a             3.45              uW
Input-pair gm over its typical value            0.75 to 1.25         0.87 to 1.16      not run         n/a
Test-mode gain less normal gain                 0.5 max              0.27 to 0.33      not run         n/a               dB
Phase margin, differential loop                 45 min               88.3 to 90.3      not run         n/a               deg
Phase margin, common-mode loop, ATEST load      45 min               48.4 to 60.5      not run         n/a               deg
Reference start-up (sch.)                       10 max               0.17 to 2.28      n/a             n/a               us
CHin on-resistance at 0.54 V (sch.)             2 max                453 to 1524       n/a             n/a               ohm
Bias test current over I0/4 (sch.)              0.98 to 1.02         0.988 to 1.000    n/a             n/a
Input resistance, each input, 1/(4 f Cin)       none                 250 (calculated)  n/a             n/a               kohm
==============================================  ===================  ================  ==============  ================  =======

With TSEL high, the ATEST load hangs on OUTP alone, and the residual
offset misses the stretch target of 10 uV.

The rows marked sch. hold no part of fes_ota, so run R1 simulates their
schematics. A mismatch sample of R2 draws over the schematic's device
list, so its samples are other devices than those of R1, and only the
sets compare. The model's column comes from its nominal runs at each
corner (gain, noise, offset of nominal devices, wake-up, time constant,
power) and its sample runs (ripple, swing), and the nonlinearity and the
0.1 Hz to 10 Hz noise come from run R4, which predates the loop.

The ripple-reduction loop removes the offset's square wave at the output.
What it leaves is listed as the square-wave part, half the difference of
the two half-period averages of the last whole period. The ripple peak
about the period average also holds a glitch in the first 0.3 us after
each chopper edge, of one sign at both edges of a period, which no loop
on the chopper phases can reach. At full scale the glitch is Cfb's charge
shared with the 2 pF load when CHfb moves its bottom plate, and at rest it
varies from sample to sample. Both ripple-peak rows stay open on the
project's pending list with their best figures. The loop is released by
RRLEN two periods after each wake reset, and its time constant is 0.9
to 1.3 chopper periods over the corners (run R3, model). Its convergence row reads the square-wave
ripple six periods after RRLEN over half of it three periods after plus
1 mV.

Noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the white level is the held
amplifier's .noise density folded by the chopper: its odd harmonics n of
100 kHz enter the base band with weights 8/(n pi)^2 up to the ninth. The
held noise bench holds the loop in its reset, so Gm4's noise enters
unchopped. The curve below shows the held amplifier's input density at
each corner (run R1, extracted OTA, ``make plots``), with the folded white
level dashed and the held OTA's white and 1/f noise dotted. Below about
300 Hz the bench's 100 Mohm paths from the summing nodes to VCMI set the
curve, and up to a few kHz a white current into the summing nodes rises
as 1/f^2. The held OTA's own 1/f corner is about 14 kHz to 16 kHz, below the 100 kHz
chopper.

.. image:: noise_density.png

The residual input offset and the output ripple of every mismatch sample
are shown below as sorted sets. Crosses are the model's ripple after the
loop of its own samples and pluses its ripple before the loop (run R3). A
sample of the model bench draws a different set of devices from a sample
of the whole amplifier, so the sets are compared by their worst and
spread, never sample by sample.

.. image:: offset_ripple.png

The worst and spread of the sets at each corner are listed in the table
below, as ``.ci/run`` prints them after the sign-off run (run R1). The
model's ripple after the loop is its floor, Gm3's offset with CHr's
injection, which it reads higher than the transistors' square-wave part.

::

  corner    set                 samples  worst (mV)  spread (mV)
  ff_hot    offset, at rest          10       2.756        2.299
  ff_hot    model, after RRL         10       0.532        0.448
  ff_hot    model, before RRL        10      76.815       70.386
  ss_cold   offset, at rest          10       2.406        1.816
  ss_cold   model, after RRL         10       1.483        1.352
  ss_cold   model, before RRL        10      63.758       58.228
  ss_hot    offset, at rest          10       2.375        1.835
  ss_hot    model, after RRL         10       0.939        0.743
  ss_hot    model, before RRL        10      58.211       53.206
  tt        offset, at rest          10       2.674        2.178
  tt        model, after RRL         10       0.498        0.443
  tt        model, before RRL        10      71.275       65.042

The output swing is narrowest at ss_hot, where the OTA's incremental gain
in closed loop falls by 1 % at +/-0.58 V to +/-0.63 V differential across the ten
samples. Full scale (0.5 V) and each sample's ripple before the loop leave
at least 21 mV there (row model_ripple_swing). Gm4's current sinks keep
the swing where it was before Gm4 was added (design notes, section 2.8).

5. Test mode
============

A rising edge of TSTB in normal mode starts one test sequence. BUSY rises
on the CLK edge that starts SHORT, two to three CLK periods after the
strobe rises. SHORT, STOP and STEP last N_T = 4 CLK periods each, and the
sequence closes with the two-period wake reset, as the table below shows.
RRLEN, the sequencer's enable of the ripple-reduction loop's integrator,
falls on the edge that starts SHORT and rises two periods after the
closing reset ends.

======  ============================  ====================  ==============  =====  ===========================
State   CLK periods after BUSY rises  CHin                  CHfb and CHmid  RRLEN  Read
======  ============================  ====================  ==============  =====  ===========================
SHORT   0 to 4                        AP and AN on INN      chop            low
STOP    4 to 8                        AP and AN on INN      held in P1      low    in the period from 7 to 8
STEP    8 to 12                       AP on INP, AN on INN  held in P1      low    in the period from 11 to 12
reset   12 to 14                      AP and AN on INN      RS on           low
normal  14 to 16                      chop                  chop            low
normal  from 16                       chop                  chop            high
======  ============================  ====================  ==============  =====  ===========================

The test gain is the STEP reading less the STOP reading, over the tester's
2.5 mV step. CHin moves AP from INN to INP through the switch that carries
it in normal operation, so the charge Cin times the step reaches the
feedback capacitor with the same network as the signal. Through ATEST
(TSEL high) the tester reads OUTP alone, which moves by half of the
differential step. With TSEL low, ATEST carries the bias test current
I0/4 into the tester's 1 Mohm. The integrator is held from SHORT until
RRLEN rises again, so the correction found in normal mode stays in place
and the test step puts no charge on it.

A strobe that is already high when normal mode begins, or that rises in
the wake reset or in a sequence, starts nothing, and TSTB must fall and
rise again in normal mode. A strobe that rises within the synchroniser's
setup and hold times of the edge that begins normal mode may start a
sequence or not. A sequence that starts before RRLEN rises keeps it low,
so RRLEN is never high for a single period.

Only a power-up with PD high is guaranteed. Every flop of the sequencer,
the synchroniser's included, can power up at any value, so with PD low
from power-up it may run one test sequence with TSTB never high. It runs
no more than one, and every power-up state other than normal mode, the
unused state codes included, reaches normal mode through the wake reset
within 16 CLK periods, or within 14 when no sequence runs.

6. Duty-cycled operation and power
==================================

After PD falls, the wake reset holds the inputs shorted and the summing
nodes and Cfb on VCMI until the second rising CLK edge, 10 us to 20 us
later. The reference starts inside the reset. The amplifier then runs in
normal mode, and the period-averaged output reaches 1 % of its final value
within 50 us of the fall of PD. The curve below is the slowest wake-up of
the locked corners, with the longer reset (run R1, extracted OTA).

.. image:: wake_up.png

The supply current of each part of the window is listed in the table
below. The active and power-down currents are the model bench's whole-IP
run of fes_afe at each corner, without the sequencer's cells, and the
window average takes 60 us awake in each 1 ms window (run R3, model). The
loop and Gm4 draw 2.87 uA of the active current at tt. The window bench,
which runs two whole windows with the sequencer acting, reads 2.77 uW at tt
(run R1, extracted OTA).

=======  =======  ===========  ===============  ===================  ================
Corner   VDD      Active       Active power     Power-down current   Window average
=======  =======  ===========  ===============  ===================  ================
tt       1.20 V    38.3 uA      46.0 uW             4.9 nA             2.76 uW
ss_cold  1.08 V    26.8 uA      29.0 uW             0.2 nA             1.74 uW
ss_hot   1.08 V    40.1 uA      43.3 uW            28.3 nA             2.63 uW
ff_hot   1.32 V    53.6 uA      70.8 uW           217.7 nA             4.52 uW
=======  =======  ===========  ===============  ===================  ================

The power bench, which holds the sequencer and the kit's buffers as well,
reads 14 nA in power-down at tt (run R1, extracted OTA) against the plan's
aim of 50 nA.

7. Sequencer implementation
===========================

fes_ctrl is synthesised, placed and routed by the kit's stock
OpenROAD-flow-scripts (platform ihp-sg13g2) from flow/run_flow.sh, with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries, a 5 % early
and late derate and the constraints of flow/constraint.sdc. The binary
state encoding is kept through synthesis, so the unused codes 5 to 7 return
to normal mode in the gate netlist as in the RTL. PD and TSTB have no clock
relation to CLK and are bounded to 5 ns from their pins to the registers.
The results of run R1, RRLEN included, are listed in the table below.

========================  ========  ========  =====
Figure                    Slow      Fast      Limit
========================  ========  ========  =====
Setup slack               3.78 ns   4.51 ns   0 ns
Hold slack                0.338 ns  0.110 ns  0 ns
Violations after routing  0         0         0
========================  ========  ========  =====

The routed block holds 65 cells (1130 um2 of cells after synthesis) in a
100 um square. One detailed route serves both corners, so its violation
count stands in both columns. The setup slack is that of the 5 ns bound
from PD and TSTB to the registers. Every path clocked by CLK has nearly
the whole 10 us period.

The gate netlist is also checked in Icarus with the kit's cell models:
every state and count forced on one edge returns to normal mode through
the wake reset within 14 CLK periods, codes 5 to 7 give the reset and
normal mode after PD, and seven test sequences follow the operating rules.

The window bench was also run at tt with the routed gate netlist on the
kit's cell SPICE in place of d_cosim (``make flow-window``, outside CI,
commit a257d60 with the generated deck solved without KLU, design note
4.3), before RRLEN was added. It read the second window's gain as
39.84 dB and 2.62 uW over the window. It was not run again with RRLEN.

8. Layout
=========

The OTA core fes_ota is drawn from the kit's PCells by layout/fes_ota.py
and is 79,124 um2. The input pair is common-centroid and interdigitated
with dummies inside its own guard ring, with Gm4 as a third row on the
same axis, and the loads, the second stage, the CMFB and Gm4's sinks are
placed in pairs about the vertical axis, each pair's straps equal by
construction. Substrate ties keep every N+ area within 10.9 um of a tie,
against the 20 um of rule LU.b.
The core passes the kit's DRC and LVS in run R1, and every row that holds
fes_ota simulates its extracted netlist (capacitance only). The other
analog blocks are schematics with estimated wire loads.

.. image:: fes_ota_layout.png
