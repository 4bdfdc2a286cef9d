======================
feschop design notes
======================

Each note below records a design failure met while the first cut was built,
its cause and its fix. Figures come from schematic runs of `signoff sim` at
the corner named, with the project's bench named. Where a note says scratch
run, the figure comes from a schematic deck written for that diagnosis at
tt, which is not kept in the project.

1. Reference
============

1.1 Reference current far above UT ln 8 / R
-------------------------------------------

The first reference ran well above its intended current. The l = 2 um
NMOS of the kit show strong drain-induced barrier lowering in weak
inversion. T3 sat with about 0.6 V on its drain and T1 with 0.17 V (as
the netlist's comment records from that run), which raised the effective size ratio K well above 8. Cascode-like devices T1C and
T3C were added in the 1:8 ratio, so V(VD3) = V(VN) + V(VR) and both devices
see the same drain-source voltage.

1.2 V(R) above UT ln 8
----------------------

With the drains matched, V(R) is still about 60 mV at tt instead of 54 mV,
because T1 is not deep in weak inversion and the mirror drains differ
slightly. R was raised to 59 kohm so that I0 is 1.005 uA at tt (bench
bias_op).

1.3 Power-down current
----------------------

The VCMI follower leaks about 6 nA a device with zero gate-source voltage,
which kept the power-down current well above the 50 nA aim. VN is clamped to
VSS in power-down and the follower's drain is opened by its own switch. The
power-down current is 35 nA at tt and 465 nA at ff_hot (bench bias_op),
which is still above the aim at the hot corner.

1.4 No start at ss_cold
-----------------------

Without help the self-biased loop stayed at zero current at ss_cold. A
start-up leg now forces current into the T4 diode until a sense copy of I0
rises, and then latches off until the next power-down or supply ramp. The
worst start time is 2.47 us at ss_cold (bench startup).

1.5 Test copy low at ss_cold
---------------------------

The bias test current reads 0.979 of I0/4 at ss_cold into the tester's
load, against 0.98 to 1.02 (bench bias_op). It is 0.996 at tt and 1.008 at
ff_hot. The copy is four stacked unit PMOS, which fall behind the unit
mirror at cold, while a single unit copy stays within 0.1 % of I0. The
cause inside the stack is not isolated yet and the row stays open.

1.6 Measure names
-----------------

A ``.meas`` result that carried the name of a circuit node was read back as
the node's voltage by ngspice. Measure results now have names of their own.

2. OTA
======

2.1 Gain 5 % low through the input pair's gate-drain capacitance
----------------------------------------------------------------

The first joined circuit read a gain of 39.36 dB at tt (bench gain), where
the capacitor ratio and loop gain give about 39.9 dB. A scratch run with the
bridge replaced by a near-ideal source read only 1 % higher, so input
settling was not the main cause. At each chopper edge CHmid swaps the first-stage outputs, which
carry the second stage's input of Vout/A2, so D1P and D1N step by
2 Vout/A2. The pair's gate-drain capacitance (118 fF of overlap and about
85 fF intrinsic at tt, from a scratch operating point) pumps that charge into the summing nodes in step with
the signal, which acts as about 7 fF across each 100 fF Cfb.

The fix has two parts. Cross-coupled off PMOS devices (200 um, source and
drain together on the opposite first-stage output) return the same charge,
and the second-stage NMOS went from L = 4 um to 8 um at the same gate level,
which raised A2 and halved the step. In scratch runs the neutralisation
alone recovered most of the loss and the longer device alone about 1 %.
The gain is now 39.84 dB at tt (bench gain).

2.2 Input settling at each chopper edge
---------------------------------------

The bridge's 2.5 kohm and the CHin resistance charge the 10 pF input
capacitors within about 100 ns of each edge, while CHfb moves the feedback
charge at once. The summing nodes see about 10 mV for that time and the
output dips and recovers with the loop's time constant. This costs about
1 % of gain at tt (the scratch run with a near-ideal source) and has no fix
in this cut. The closed-loop gain budget
carries it.

3. Benches
==========

3.1 Transient operating point failed in mismatch samples
--------------------------------------------------------

Two of ten mismatch samples at tt stopped with 'timestep too small' at the
initial time point, while the decks began with PD low and the reference
unstarted. The system decks now begin in power-down (PD high from time
zero), which is where the chip begins each window. The CLK edges while PD
is high reset the sequencer.

3.2 Plot prefixes in printed parameters
---------------------------------------

ngspice's ``print`` names a vector of another plot with that plot's name
(``const.t_rel``), which the parameter reader rejected. The reader drops the
prefix, and a test case covers it.

3.3 Loop figures lost between analyses
--------------------------------------

The stability deck computed the differential loop's figures in the first AC
plot and printed them after the second, where they no longer exist. Each
loop's figures are now printed after its own analysis.

3.4 ATEST gain read 6 dB low
----------------------------

ATEST carries OUTP alone, which moves by half of the differential step. The
test-gain post-processing now doubles the ATEST step.

3.5 Wake deck probed a node of the wrong level
----------------------------------------------

The wake deck saved RST inside fes_afe, where it is a port of the instance
and has no node of its own. It now saves RST at the feschop level.

3.6 White noise read low by a two-point fit
-------------------------------------------

The noise bench first separated the white floor from the flicker noise by
fitting W + K/f at 5 kHz and 20 kHz, which read 19.4 nV/rtHz at tt. A scratch
sweep of the noise deck from 1 kHz to 1 MHz showed the held amplifier's low-frequency noise falling
faster than 1/f, so the fit was too low at tt and returned no real value at
ff_hot. The estimate is now the mean of the held amplifier's noise at the
odd chopper harmonics up to the ninth, weighted by 8/(n pi)^2 as chopping
folds them into the base band. It reads 24.8 nV/rtHz at tt and
29.1 nV/rtHz at ss_hot (bench noise).

3.7 AC decks needed a transient operating point
-----------------------------------------------

The noise and stability decks left the summing nodes on 10 Gohm to VCMI
only, so the differential loop was open at DC and the operating point
converged only through ngspice's transient fallback. Noiseless 10 Gohm
resistors across each Cfb now close the loop at DC, with corners below
2 Hz, and the operating point converges directly. The transient decks
still begin in power-down with floating summing nodes, and some corners
take the transient fallback for their first point. Nothing is read before
the reset has held those nodes on VCMI.

3.8 Phase margin a turn off
---------------------------

At ss_cold the unwrapped loop phase started at +162 degrees instead of
-198, so the differential phase margin read 448.9 degrees in the sign-off
run. The phase at
crossover is now taken into (-360, 0] before the margin is formed, which
reads 88.9 degrees there. This assumes that the loop phase at crossover
lies within one turn below zero, which holds for both loops at every
corner run here.
