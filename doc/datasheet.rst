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
1/f noise to the chopper frequency.

A weak-inversion constant-gm reference biases the amplifier. Its current
is UT ln(8)/R, so the gm of every weak-inversion pair is a size ratio over
one rppd resistor. In each 1 ms window the amplifier wakes from power-down,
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

  fes_bias    reference, start-up, power-down ──► VBP, VBN, VCMI, ITST
  fes_clkgen  CLK, CHEN, PD ──► P1 P1B P2 P2B (non-overlapping) ──► CHin, CHmid, CHfb
  fes_ctrl    CLK, PD, TSTB ──► RST, SHRT, CHEN, BUSY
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
TSEL    input      ATEST select: high for OUTP, low for the bias test current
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
R1    ``signoff run signoff/feschop.toml`` in ``.ci/run`` on a clean clone, commit @@R1COMMIT,
      2026-12-25: every row on the extracted fes_ota with the other blocks as schematics
R2    ``signoff sim signoff/feschop.toml noise offset gain wake power gm testgain stab window
      offset_duty ota_offset wake_release --schematic``, commit 2456964, 2026-12-25, outside CI:
      the same benches with fes_ota as its schematic
R3    the model bench of run R1 (``benches/model_bench.py``): the Python model with its
      parameters from block simulations at the same corner
R4    the long-record targets ``make model-noise``, ``model-linearity`` and ``model-power``,
      outside CI, on the model, @@R4
====  ==========================================================================================

The characteristics are listed in the table below. A value is the worst of
the four locked corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C,
ss_hot at 1.08 V and 85 C, ff_hot at 1.32 V and 85 C) unless a corner is
named, and mismatch rows take the worst of ten fixed-seed samples at each
corner. The schematic column shows what the drawn OTA core costs.

@@TABLE

Noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the white level is the held
amplifier's .noise density folded by the chopper: its odd harmonics n of
100 kHz enter the base band with weights 8/(n pi)^2 up to the ninth. The
curve below shows the held amplifier's input density at each corner, with
the folded white level dashed (run R1, extracted OTA,
``make plots``).

.. image:: noise_density.png

The residual input offset and the output ripple of every mismatch sample
are shown below as sorted sets. Crosses are the model's ripple of its own
samples (run R3). A sample of the model bench draws a different set of
devices from a sample of the whole amplifier, so the two sets are compared
by their worst and spread, never sample by sample.

.. image:: offset_ripple.png

@@RIPPLE

5. Test mode
============

A rising edge of TSTB in normal mode starts one test sequence. BUSY rises
on the CLK edge that starts SHORT, two to three CLK periods after the
strobe rises, and every state lasts four CLK periods, as the table below
shows.

=====  ===========================  ======================  ===============  ===========================
State  CLK periods after BUSY rises CHin                    CHfb and CHmid   Read
=====  ===========================  ======================  ===============  ===========================
SHORT  0 to 4                       AP and AN on INN        chop
STOP   4 to 8                       AP and AN on INN        held in P1       in the period from 7 to 8
STEP   8 to 12                      AP on INP, AN on INN    held in P1       in the period from 11 to 12
reset  12 to 14                     AP and AN on INN        RS on
=====  ===========================  ======================  ===============  ===========================

The test gain is the STEP reading less the STOP reading, over the tester's
2.5 mV step. CHin moves AP from INN to INP through the switch that carries
it in normal operation, so the charge Cin times the step reaches the
feedback capacitor with the same network as the signal. Through ATEST
(TSEL high) the tester reads OUTP alone, which moves by half of the
differential step. With TSEL low, ATEST carries the bias test current
I0/4 into the tester's 1 Mohm.

A strobe that is already high when normal mode begins, or that rises in
the wake reset or in a sequence, starts nothing, and TSTB must fall and
rise again in normal mode. A strobe that rises within the synchroniser's
setup and hold times of the edge that begins normal mode may start a
sequence or not. With PD low, every state, the unused state codes
included, reaches normal mode through the wake reset within 14 CLK
periods.

@@FLOW

6. Duty-cycled operation and power
==================================

After PD falls, the wake reset holds the inputs shorted and the summing
nodes and Cfb on VCMI until the second rising CLK edge, 10 us to 20 us
later. The reference starts inside the reset. The amplifier then runs in
normal mode, and the period-averaged output reaches 1 % of its final value
within 50 us of the fall of PD. The curve below is the slowest wake-up of
the locked corners, with the longer reset (run R1, extracted OTA).

.. image:: wake_up.png

@@POWER

7. Layout
=========

The OTA core fes_ota is drawn from the kit's PCells by layout/fes_ota.py
and is 72,892 um2. The input pair is common-centroid and interdigitated
with dummies inside its own guard ring, and the loads, the second stage and
the CMFB are placed in pairs about the vertical axis. Substrate ties keep
every N+ area within 10.1 um of a tie, against the 20 um of rule LU.b.
The core passes the kit's DRC and LVS in run R1, and every row that holds
fes_ota simulates its extracted netlist (capacitance only). The other
analog blocks are schematics with estimated wire loads.

.. image:: fes_ota_layout.png
