======================
feschop design notes
======================

Each note below records a design failure met while the first cut was built,
its cause and its fix. Figures come from runs of `signoff sim` at the
corner named, with the project's bench named, on the schematic unless the
note names the extracted OTA (sections 3.10 and 7). Where a note says scratch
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
power-down current was then 35 nA at tt and 465 nA at ff_hot (bench
bias_op, schematic). At ff_hot nearly all of it ran through the clamp that
holds VBP at VDD and on through the eight T3C and T3 copies into R, about
56 nA a copy, although their gates sit at VSS (scratch operating point of
fes_bias at ff_hot, PD high). A PMOS switch between VBP and the T3C drains
cut it to 18 nA but took I0 2 % low at ss_cold, where VBP is only 0.56 V
and the switch barely turns on. An NMOS switch (MRS) at the foot of R,
driven by PDB, now opens the path. It adds about 0.1 kohm to R, so I0 falls
by 0.1 %, and bias_op reads V(R) across the resistor alone. The power-down
current of fes_bias is now 0.5 nA at tt and 26 nA at ff_hot (bias_op,
schematic), and that of the whole IP 13 nA at tt and 36 nA at ss_hot
(power bench, extracted OTA). I0, the test copy and the start-up time moved
by at most 0.1 %, 0.001 and -0.3 us.

1.4 No start at ss_cold
-----------------------

Without help the self-biased loop stayed at zero current at ss_cold. A
start-up leg now forces current into the T4 diode until a sense copy of I0
rises, and then latches off until the next power-down or supply ramp. The
worst start time is 2.47 us at ss_cold (bench startup).

1.5 Test copy low at ss_cold
----------------------------

The bias test current read 0.979 of I0/4 at ss_cold (bench bias_op) when
the copy was four unit PMOS in series. In a scratch DC run at ss_cold the
stack carried 0.980 of a quarter of the diode's current, while one unit at
the stack's drain voltage carried 1.018 times it. The inner devices of the
stack run with almost no drain voltage, where the halo pockets at both of
their ends raise the threshold, so the stack is weaker than one device of
four times the length. The copy is now one unit device whose current is
split four ways by matched devices with their gates at VSS, and one
quarter goes to ITST.

A first splitter of unit devices read 0.985 to 0.995 at the locked corners
but 0.969 at the crossing of fast MOS, 85 C and 1.08 V (``make
crossings``), because the ITST quarter kept only 0.13 V across itself and
left saturation under the tester's load. The splitters are now 0.5 um by
4 um, which lifts their common source near 0.6 V. The ratio reads 0.988 to
1.000 at the locked corners and 0.988 to 1.012 at the crossings (bench
bias_op, schematic).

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

2.3 Noise sizing
----------------

The stretch noise row of 25 nV/rtHz was missed at ss_hot (29.1) and ff_hot
(25.4) with 8 uA of the IP's 25 uA in the input pair. The tail went to 16
unit devices, the pair to 600 um with its neutralisation to 400 um (the
same inversion coefficient and the same share of gate-drain charge), and
the loads to twice their width at the same length, so the first stage's
levels did not move. The noise reads 19.9 nV/rtHz at tt, 18.6 at ss_cold,
23.4 at ss_hot and 20.9 at ff_hot, and the IP draws 35.6 uA (42.7 uW) at
tt (benches noise and power, schematic). The noise efficiency factor
vn sqrt(Itot / (UT 4kT)) at tt is 5.7 with the current of the whole IP.

2.4 Common-mode margin after the noise sizing
---------------------------------------------

With the loads doubled, the common-mode loop's gain at crossover doubled,
and the replica's gate node LOADA, which now drives twice the gate area,
moved its pole down. The CM margin fell to 36.2 degrees at ff_hot (bench
stab, schematic). Twice the error amplifier's degeneration left 41.3
degrees, and a doubled replica with its feed doubled as well gave 46.4.
The Miller capacitors were then doubled to 56.6 um square, which restores
the first cut's gm1/Cc and differential bandwidth and lowers the CM
crossover, and the degeneration went back to 288 um. The replica stays
doubled (six fingers fed by 2 I0 and twice the error current), which keeps
the LOADA pole where it was. The margins are 62.0 degrees (CM) and 89.9
degrees (differential) at ff_hot (bench stab, schematic).

2.5 Output step at each chopper edge
------------------------------------

At every chopper edge the differential output steps by about 60 mV with a
5 mV input (61 mV at tt, 62 mV at ss_hot, 58 mV at ff_hot, peaking 70 to
92 ns after the edge) and recovers with the loop's time constant, so it
has not settled at the end of a half period. Over whole periods the output
averages 1.22 % (tt), 1.44 % (ss_hot) and 1.23 % (ff_hot) below its level
just before an edge. These figures come from a scratch analysis of the
gain bench's waveform (positive half, 90 us to 120 us, schematic). The
cause is that of note 2.2: CHfb moves the feedback charge at once, while
the input capacitors recharge through the bridge and CHin within several
tens of ns, and the summing nodes carry the difference for that time. A
model of the closed-loop gain must carry this loss as a fraction of each
half period.

2.6 CMFB fault of the review not caught
---------------------------------------

The planted fault of design review DR-2 shortens the error amplifier's
degeneration resistors to a quarter, which raises the CM loop gain. On
the resized OTA it leaves the CM margin at 61.0 degrees at ff_hot, and
even shorted degeneration reads 65.1 degrees (bench stab, schematic,
scratch copies of fes_ota). The loop's phase between 250 kHz and 700 kHz
is set by the Miller network and by the pole of the replica's resistor
RRC against the gate area of the lower loads, so the error amplifier's
gain moves the crossover along a flat phase. The planted CMFB fault is
therefore RRC at four times its length, which reads 39.0 degrees at
ff_hot (twice its length reads 52.0).

The comment of that fault first said that the longer resistor moves a
pole. An operating point of the faulted core shows the larger effect
(bench stab, ff_hot, extracted OTA, scratch copies). The fourfold resistor
drops 0.48 V in place of 0.12 V, which lifts LOADA to 0.82 V while the
lower loads hold LOADB at 0.34 V. XMRC and the load cascodes XMCP and XMCN
are then left with about 10 mV from drain to source, deep in the linear
region, and the CM loop gain falls from 56.9 dB to 42.1 dB with the margin
from 56.3 to 35.9 degrees. Adding three times LOADB's gate capacitance to
an unfaulted core, which moves that pole as far, costs only 5.8 degrees.
The patch now says so.

2.7 Linear range of Gm4 short of its budget
-------------------------------------------

Gm4 is a PMOS pair of one I0 with rppd degeneration, sized for gm4/gm1 of
1/70 (0.0143 at tt, 0.0137 to 0.0144 over the corners, bench gm4,
extracted OTA). The budget asked for a linear range of +/-220 mV of
CRP-CRN, and the incremental ratio stays within 10 % over +/-170 mV at tt,
+/-125 mV at ss_cold and +/-215 mV at ff_hot. At +/-220 mV the pair must
steer 0.78 uA of its 1 uA tail at tt and 0.70 uA of 0.69 uA at ss_cold,
and no device size moved the range by more than 10 mV (scratch runs of
8u/1u to 40u/1u). Full steering still corrects I0/gm1 at the input, 4.0 mV
at tt and 3.0 mV at ss_cold, and the largest OTA offset of the sign-off
samples is under 1 mV, so the loop works in the linear part. A tail of two
I0 would reach +/-300 mV at 1 uA more and 86 mV of tail headroom at
ss_cold, and was not taken.

2.8 Swing lost to Gm4's tail current
------------------------------------

With Gm4 in place the model bench's swing edge at ss_hot fell from
+/-0.61 V to +/-0.51 V differential, 7 mV beyond full scale before any
ripple, and the model's ripple against swing row failed in two samples of
ten (model bench, ss_hot, nominal and two samples, extracted OTA). Gm4's
tail current flowed into D1P and D1N and out through the loads, which
moved the CMFB's replica toward the end of its range. Two NMOS sinks of
I0/2 on VBN now take that current from the loads' cascode sources, so the
lower loads and the replica carry the pair's current alone. The edge is
+/-0.62 V again and the open-loop gain at ff_hot reads 73.3 dB against
73.0 dB without the sinks (model bench and ota_loop, schematic, scratch
runs). Sinks at D1 itself restored the swing as well but cost 1.5 dB of
open-loop gain, because their output resistance sits across the first
stage.

2.9 CM margin lost to the loop's sense plates
---------------------------------------------

With fes_rrl in the stab deck the OTA's common-mode margin fell from
56.3 to 41.6 degrees at ff_hot (bench stab, extracted OTA, the loop held
in its reset). The inner plates of Cs were held on REF, which is both
fes_rrl's 1.3 Mohm CMFB reference and a node the output common mode
reaches through 0.37 pF. That closed a second path from the outputs
through Gm3's CMFB to CRP and CRN and through Gm4 to D1. The plates are now
held on VBN, the level of Gm3's inputs in reset, and the margin reads
49.6 degrees (57.8 at tt). Held on VSS the margin read 55.8 degrees, but
every RRLEN rise would then pull charge from Gm3's floating inputs.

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

3.9 Phase margin a turn off in ota_loop
---------------------------------------

The ota_loop bench formed its margins without the phase wrap of note 3.8
and read 451.5 degrees at ss_cold. It now takes the phase at crossover into
(-360, 0] as the stab bench does.

3.10 Whole run over its CPU budget on the extracted core
--------------------------------------------------------

The first whole ``.ci/run`` with the extracted OTA took 33.7 minutes and
249 CPU-minutes, against 200. The extraction adds 1,130 capacitors to
the whole-IP netlist, so each transient step costs more, and each
chopper edge takes about 250 steps of 5 ps to 50 ps while the rest of a
period runs at the 50 ns step cap (offset deck at tt, 7,532 steps over
120 us). The transient decks now solve with KLU (the noise deck keeps the
default solver, because KLU breaks .noise), and the decks that read whole
period averages (offset, offset_duty, gain, power, window) let the step
grow to 200 ns. The wake decks and the test-gain deck keep 50 ns: at
200 ns the test gain's delta_db moved by 0.018 dB at tt. Against the
previous whole run, single-bench runs of ``signoff sim`` on the
extracted OTA moved the residual offset by at
most 0.015 uV (tt and ss_cold, samples 1 and 2), the gain and the wake
figures by at most 0.001 dB and 0 us, and delta_db by 0.009 dB (tt). One
offset run at tt fell from 138 to 75 CPU-seconds, and the window deck
fell from 62,790 steps to 34,202 and ran in 5.5 minutes at tt.

3.11 Fault builds raced in the temporary folder
-----------------------------------------------

The first whole run with the Cfb fault failed its faults check without
simulating it. signoff builds the two circuit faults at the same time, each
with ``make layout`` in its own copy, and the kit's PCell library writes a
preprocessed module under a fixed name in the temporary folder and removes
it after loading. One build removed the file that the other was about to
remove, and its layout script stopped. ``make layout`` now gives the
script a temporary folder inside the copy's build folder.

3.12 Summing nodes off their level in the held benches
------------------------------------------------------

The noise bench read 18.9 nV/rtHz at ss_cold after the power-down switch
of note 1.3, against 20.0 before, although the switch sits outside the
signal path. A scratch operating point of the noise deck showed the cause.
The bench held SP and SN with 10 Gohm to VCMI, and a few tens of pA of
leakage into each summing node lifted them 0.37 V
(old bias) or 0.24 V (new bias) above VCMI at ss_cold, where the reset
leaves them on VCMI. The tail then had 80 mV to 200 mV of headroom, and
the figure followed the leakage. The noise and stab decks now hold the
summing nodes with 100 Mohm to VCMI, as ota_loop and ota_offset already
did, which leaves them within 6 mV of VCMI. Its corner of about 150 Hz is
far below the chopper band. The noise now reads 20.0 (tt), 18.6 (ss_cold),
23.5 (ss_hot) and 21.5 nV/rtHz (ff_hot), and the common-mode margin at
ff_hot moved from 56.2 to 56.3 degrees (benches noise and stab, extracted
OTA). In the IP the same leakage moves the summing nodes by about 5 mV in
a whole 1 ms window, and the reset restores them in every window.

3.13 Whole-IP decks slower with the loop
----------------------------------------

The ripple-reduction loop lengthened every whole-IP transient by about a
fifth (gain deck at tt, extracted OTA, 145 s before and 175 s with the
loop, one run alone), which takes the whole run past its 200 CPU-minute
budget. A reltol of 1e-3 in place of the configuration's 1e-4 saved about
40 % of each run, and the table below gives each deck's figures at both
tolerances (``signoff sim`` on one corner, extracted OTA, the loop in
place).

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Deck and corner
     - Figure
     - reltol 1e-4
     - reltol 1e-3
   * - offset, tt
     - vos_uv, ripple_rest_mv, CPU seconds
     - -0.188, 0.303, 92
     - -0.178, 0.335, 58
   * - offset, tt, samples 1 and 2
     - vos_uv; ripple_rest_mv
     - 0.645, -1.022; 1.307, 0.530
     - 0.645, -1.014; 1.299, 0.531
   * - gain, tt
     - gain_db, ripple_fs_mv, CPU seconds
     - 39.916, 49.50, 175
     - 39.916, 49.64, 105
   * - wake, tt
     - t_wake_us, read_gain_db
     - 41.6, 39.91
     - 41.6, 39.91
   * - wake_release, ss_cold, samples 1 and 2
     - t_wake_us
     - 44.0 to 44.2
     - 44.0 to 44.2
   * - window, tt
     - read_gain_db
     - 39.905
     - 39.905
   * - power, tt
     - p_active_uw, i_pd_na
     - 46.317, 13.9
     - 46.316, 16.4
   * - testgain, tt
     - delta_db
     - 0.169
     - 0.203

Every figure moved by less than a tenth of its margin except the test
gain's delta_db, which moved by 0.034 dB against a tenth of 0.033 dB. At
1e-3, though, two of ten samples at ss_cold stopped in their power-down
operating point (note 3.16), so every whole-IP deck went back to 1e-4 and
the whole run of commit f4b6056 took 222 CPU-minutes.

With the shunt of note 3.16 no run stopped at 1e-3, and the decks offset,
offset_duty, gain, wake, wake_release, window and testgain went back to
it. Ten samples of the offset deck at ss_cold (``signoff sim``, extracted
OTA, the loop without its output filter, 1 Tohm shunt) read at 1e-3
against 1e-4: vos_uv moved by at most 0.024 uV, ripple_rest_mv by at most
0.10 mV (2.397 to 2.493 mV in the worst sample) and convergence by at most
0.004, and the ten runs took 551 against 947 CPU-seconds. At tt the
test gain's delta_db read 0.1729 dB against 0.1730 dB at 1e-4 in the
sign-off run of f4b6056, the gain 39.91 dB and the wake-up 41.6 us at both.
The power deck keeps 1e-4, because its power-down current read 16.5 nA
against 14.0 nA.

3.14 Held AC decks fell back to a transient operating point
-----------------------------------------------------------

In the sign-off run of commit ccad90f the operating points of the noise
deck and the stab deck at ff_hot, and of the ota_offset deck at ss_cold,
converged only by ngspice's transient fallback after gmin and source
stepping failed. Their .noise and .ac figures rest on that point. The
held AC decks (noise, stab, ota_offset and the new rrl_stab) now allow
1000 Newton iterations (``.option itl1=1000``). That was enough for the
stab deck at ff_hot, whose margins moved by 0.15 degrees (88.2 to 88.4
differential, 56.3 to 56.2 common mode, extracted OTA, before the loop was
added). The noise deck at ff_hot still fell back in its first .noise, so
it now starts with a plain ``op``, from which both .noise analyses
converge in DC by gmin stepping. The white level at ff_hot then reads
21.19 nV/rtHz against 21.67 on the fallback's point (bench noise,
extracted OTA, the loop in place), so the fallback's point was not the
DC one. The ota_offset deck still falls back in three samples at ff_hot
(3, 5 and 9 of the sign-off run), and a second op seeded by the first
fell back as well. It stays on the pending list.

ngspice's fallback is a transient from power-up of 10 us by default,
while the held decks' slowest time constant is 1 ms (100 Mohm into Cin).
The ota_offset deck now ends with a held transient of 20 ms that starts
from its operating point. From the fallback's point of samples 3, 5 and 9
at ff_hot the outputs moved by 284 mV to 296 mV, so that point was no DC
solution. With the fallback made 20 ms long (``optran 1 1 1 10u 20m 0``)
the three samples moved by at most 1.4 mV, and the OTA offset read at the
end of the transient with the same A0 differs from that read at the point
by at most 0.12 uV over the forty samples (row ota_offset_point, at most
25 uV; ``signoff sim ... ota_offset --samples 10``, extracted OTA). The
offset of the three samples read -0.160, 0.198 and 0.430 mV against
-0.158, 0.201 and 0.433 mV on the short fallback. The outputs hang on
10 Gohm, where ngspice's current tolerance of 1 pA leaves them a few mV
even on a point that converged in DC (up to 1.9 mV over the samples),
which is why the row reads the offset and not the node voltages. The
forty runs take 16 CPU-minutes against 8.

The stab deck now ends with the same held transient, whose first point is
the operating point. Its row stab_point reads the largest move of the
output and summing-node common modes, VBP and VBN, which set the loops'
small-signal point: 0.07 mV at tt, where the point converges in DC, and
at most 0.50 mV (ss_cold) over the corners in the sign-off run of
commit 9f81ad6. The
differences OUTP-OUTN and SP-SN hang on 10 Gohm and move by some mV
there, as in the ota_offset deck. At ff_hot, with the loop's output filter
in place, the point converges only by the fallback, and without the
1 Tohm shunts of note 3.16 the fallback failed as well. On the 10 us
fallback the summing nodes sat at 0.70 V against 0.41 V at the end of the
held transient, a move of 290 mV; a second op from the end of the
transient and a nodeset of the summing nodes at 0.41 V fell back alike.
The fallback now runs 10 ms in steps of 5 us (``optran 1 1 1 5u 10m 0``;
steps of 1 us took four times as long), and the point moves by 0.0001 mV
over the held transient. The margins read there are 88.3 and 48.4
degrees, against 88.2 and 48.5 on the unsettled point. The deck takes
5.5 CPU-minutes at ff_hot, where each of its three analyses falls back.

3.15 Low end of the held noise density
--------------------------------------

The datasheet's curve of the held amplifier's input density rises below
about 10 kHz, to 338 uV/rtHz at 1 Hz at tt. Its bench resistors are
noiseless, and the rise has two parts (bench noise, tt, extracted OTA,
scratch variants). Below about 300 Hz the 100 Mohm paths from the summing
nodes to VCMI cut the signal's gain through Cin, so the input-referred
density rises by the bench's own high-pass. With 1 Gohm in their place
the density at 1 Hz fell from 338 to 145 uV/rtHz and above 10 Hz by under
25 %. From there up to a few kHz a white current into the summing nodes
rises as 1/f^2. It is not the RS switches (removed, no change) and its
source is not isolated further; the input pair's gate current is the
likeliest. Chopping moves both parts, like the pair's 1/f noise, to the
chopper frequency. The curve now marks the bench's band and draws the
fit of white plus 1/f noise over 300 Hz to 300 kHz, whose crossing is the
held OTA's 1/f corner, about 14 kHz at tt, well below the 100 kHz
chopper.

3.16 Short time steps in the mismatch samples
---------------------------------------------

At reltol 1e-3 two of ten samples at ss_cold stopped in their first
operating point, the power-down state at t = 0, with "Transient op failed,
timestep too small" (benches offset, gain and wake_release, samples 1 and
9, extracted OTA). Most samples at ss_cold reach that point only through
ngspice's transient fallback, at either tolerance, and at 1e-4 the same
samples ran. A finer fallback step (``optran 1 1 1 10n 20u 0``) also got
them through at 1e-3.

With the loop's output filter of note 9.7 in place, one run in about
forty of the offset and gain decks stopped at the CLK edge at 70 us, one
period after RRLEN rises, with "Timestep too small" (sign-off runs of
commits ed5d3af and a8c39c7, extracted OTA). It stopped at reltol 1e-3,
5e-4 and 1e-4, with and without KLU and with 50 Newton iterations a step,
and with the filter's resistors as one rppd device a side the stab deck's
operating point failed at ff_hot as well. The series resistor of note 9.5
stopped gain runs at the same edge. The cause was not isolated then.
Without the filter, 64 runs of the offset, gain and wake_release decks
went through that edge.

The cause was found in the stopped offset run (ss_cold sample 4 of the
sign-off run of f4b6056, saved to 71 us): at the last accepted point the
node between the two NMOS of fes_clkgen's NAND stack (c1_x) sat at
-0.14 V, with both devices off, and the power-down failures named bias
nodes as singular. The kit's PSP models add no conductance across their
junctions, and ngspice's gmin (1e-11 tried) did not reach them, so at
-40 C the inner node of an off stack is held by leakage of femtoamperes
and the matrix is nearly singular. ``.option rshunt`` puts a resistor
from every node to ground, a stand-in for that leakage. With 1 Tohm the
stopped offset run went past the 70 us edge (so did 10 Tohm and 100 Tohm,
not 1,000 Tohm), and the four power-down operating points of gain and
wake_release samples 1 and 9 converged (so did 10 Tohm, not 100 Tohm).
The whole-IP transient decks now carry 1 Tohm; the noise deck does not,
since the shunts would add their noise. Ten samples of the offset deck at
ss_cold at 1e-4 with the shunt read vos_uv within 0.006 uV and
ripple_rest_mv within 0.005 mV of the sign-off run of f4b6056, and the two
samples that stopped there ran. With the shunt, reltol 1e-3 and the
loop's output filter of note 9.7 back in place, all thirty runs of the
offset, gain and wake_release decks at ss_cold (ten samples each) ran.

4. Sequencer
============

4.1 Strobe inside the wake reset started a test sequence
--------------------------------------------------------

The synchroniser kept sampling TSTB during the wake reset, and the edge
detector compared its samples as soon as normal mode began. A strobe that
rose in the last two periods of a reset, or of the reset that closes a
test sequence, left a low-then-high pair that was taken as a new edge.
With PD released 1 ns before a CLK edge and TSTB rising 5 us later, BUSY
rose 30 us after the release and the output read at 50 us was 1.8 mV
(bench strobe_reset, tt, schematic, sequencer before the fix). The logic
bench missed it because its reference model repeated the same detector.
The previous sample now counts as high unless it was taken on an edge that
left the sequencer in normal mode. The same run now reads busy_rises 0,
490.7 mV and 39.84 dB (``make strobe_reset``, tt, schematic, first-cut
OTA). The logic bench now judges every CLK edge, every PD change and every
output change against a reference model of its own, written from the
operating rules of the README. Its strobes rise at every eighth of a
period and near each edge of the wake reset for three release timings,
in every period of a sequence, and held high across whole sequences. PD
rises in every state and count, CLK stops for 3 to 10 periods in every
state and count, and a seeded run of 20,000 periods mixes all of these.
It checks 45,918 cycles and 1,568 sequences with no failure (logic bench,
RTL), and 16,129 failures on a copy with the strobe_level fault applied.

4.2 Return to normal mode from any state
----------------------------------------

The state counts were compared for equality, so a count past a state's
last period first wrapped through all eight values. In a scratch run of
the state bench on the sequencer with equality compares, SHORT with count
4 took 18 periods to reach normal mode with PD low. The compares are now
"at least", which bounds the return at 14 periods (logic bench, RTL).
Yosys recoded the state register as one-hot, which loses the return of
codes 5 to 7, so the register keeps its binary encoding through synthesis.

4.3 Gate-level window run stopped on BUSY
-----------------------------------------

``make flow-window`` runs the window bench at tt with the routed gate
netlist of fes_ctrl on the kit's cell SPICE in place of d_cosim. On the
sequencer's branch (commit 8c8414c, before the power-down switch of note
1.3) it completed and read 39.875 dB in the second window. On commit
a257d60 it stopped at 1.03 ms with ngspice's "timestep too small" on
BUSY, 20 us after the second release, where BUSY falls. The same deck
without ``.option klu`` ran through in 25 minutes and read 39.84 dB and
2.62 uW over the window (39.88 dB and 2.62 uW with d_cosim, bench
window). The generator of that deck (flow/gate_window.py) now drops the
KLU option. Why KLU failed there is not isolated.

4.4 Test sequence at power-up with PD low
------------------------------------------

Every flop of fes_ctrl, the synchroniser's included, can power up at any
value, and only PD resets it. With PD and TSTB low from power-up, the
flops can come up in normal mode with the synchroniser holding 01, the
last sample low and the normal-mode tag set, and a whole test sequence
then runs with TSTB never high (reproduced in Icarus, RTL of commit
ccad90f). The README had said that such a sequencer stays in normal mode
until a strobe arrives. It now says that with PD low at power-up one test
sequence may run, and that only PD high during the VDD ramp is
guaranteed. The state bench sets every pattern of the synchroniser, the
last sample, the normal-mode tag and RRLEN with every state and count
(8,192 cases): 124 of the 2,048 patterns with PD low start a sequence,
and none starts two.

4.5 RRLEN and a strobe at the start of normal mode
--------------------------------------------------

RRLEN rises on the second CLK edge after a wake reset ends. A strobe first
sampled high on the edge after the one that begins normal mode starts
SHORT one edge after RRLEN would rise, so the register looks one edge ahead
and RRLEN stays low. A strobe first sampled high on the edge on which RRLEN
rises cannot be seen there through the synchroniser, so RRLEN is high for
two periods before SHORT. Removing those two periods as well would need
the raw, unsynchronised TSTB. The first reference model of the logic bench
counted every strobe of the window around the start of normal mode as
ignored once RRLEN separated the two candidate runs one edge before BUSY
did. It now counts a candidate in a sequence or with a start pending as
started, and the window figures read 11 started and 12 ignored of 37, as
before RRLEN.

4.6 Planted logic fault after RRLEN
-----------------------------------

The level-trigger patch of the sequencer still applied after RRLEN was
added, but only with fuzz and an offset, and ``git apply --check`` refused
it. It was made again against the new RTL, with a level trigger in both the
edge detect and RRLEN's look-ahead, and the logic bench reads 17,650
failures under it.

5. Range crossings
==================

Each block's shortest benches were run once on the schematic at the
crossings of the supply and temperature ranges with ``make crossings``
(configuration crossings/crossings.toml, kept out of signoff/ because its
corners are not locked). The crossings are listed in the table below.

============  =======  ======  ===========  ==================
Crossing      Process  Supply  Temperature  rppd and cap_cmim
============  =======  ======  ===========  ==================
ss_cold_typ   ss       1.08 V  -40 C        typical
ff_hot_low    ff       1.08 V  85 C         typical
ff_cold_high  ff       1.32 V  -40 C        typical
ss_bcs_cold   ss       1.08 V  -40 C        bcs
ff_wcs_hot    ff       1.32 V  85 C         wcs
============  =======  ======  ===========  ==================

The locked ss_cold already holds slow MOS at 1.08 V and -40 C with wcs
passives, so ss_cold_typ takes typical ones. Low resistance raises the
reference current into slow devices, so ss_bcs_cold is taken where
headroom is least. High resistance lowers the current against the leakage
of fast devices, so ff_wcs_hot is taken where leakage is largest.

All 45 runs completed and every row of the project met its limit at every
crossing in the last run (commit 1cc2d59, 2026-12-26, schematic, with the
loop's benches rrl_loop and rrl_stab). The range of each main figure over
the five crossings is given in the table below (one run per bench and
crossing, ten fixed-seed samples for the OTA offset).

===========  ===============  ===============  =========  =========================
Bench        Figure           Limit            Range      Worst at
===========  ===============  ===============  =========  =========================
bias_op      itst_ratio       0.98 to 1.02     0.988      ss_bcs_cold, ff_cold_high
                                               to 1.012
bias_op      ipd_na           50 nA aim        0.02       ff_wcs_hot
                                               to 26.1
startup      t_start_us       10 us            0.24       ss_cold_typ
                                               to 2.24
ota_loop     pm_dm_deg        45 deg           90.6       ff_hot_low
                                               to 92.8
ota_loop     pm_cm_deg        45 deg           68.5       ff_hot_low
                                               to 79.6
ota_loop     a0_db            72 dB            73.2       ff_hot_low
                                               to 80.7
ota_offset   vos_ota_abs_mv   2.5 mV           at most    ff_cold_high
                                               0.93
inet_switch  ron_chin_ohm     2000 ohm         294        ss_cold_typ
                                               to 1523
clkgen       t_nonoverlap_ns  above 0          2.57       ff_cold_high
                                               to 3.84
rrl_loop     rate_ratio       0.7 to 1.3       0.917      ff_wcs_hot
                                               to 0.971
rrl_stab     pm_cm_deg        45 deg           55.9       ss_bcs_cold
                                               to 59.8
===========  ===============  ===============  =========  =========================

The first run of the crossings found the test copy of note 1.5 at 0.969
(ff_hot_low) and the ota_loop phase of note 3.9, both mended since. The
first stage's gain falls to 240 at ff_wcs_hot against the plan's 300, as
it does at the locked ff_hot (note 7.1). The power-down current of
fes_bias stayed above its 50 nA aim at the hot fast crossings (429 nA at
ff_hot_low) until the switch of note 1.3, and is now at most 26 nA.

6. Own layout rule checks
=========================

The kit's KLayout deck checks M2.e and M2.f by spacing the metal against
its own wide part. Run with KLayout 0.30 on a 0.5 um Metal2 pair 0.23 um
apart and a 10.5 um pair 0.5 um apart, it flagged neither, because the
coincident edges of the two layers shield each other. M1.e and TM2.bR are
built the same way and were not run. The project's own script
(layout/check_rules.py, bench layout_rules) checks the space on the whole
layer and keeps the gaps that run along a wide part, and it measures LU.b
at every point of an N+ area rather than flagging only an area that lies
wholly out of reach. On fes_ota it reads a worst tie distance of 10.1 um
and no wide-line spacing violation.

The first run of the bench under ``signoff run`` failed before it
measured anything: signoff demands that a command bench of an analog
configuration list a cell and read the netlist it hands over, and the
bench read neither. The bench now takes its cell from the first
subcircuit of that netlist, requires the netlist's line that marks it as
extracted (a schematic has no layout to measure, so a schematic netlist
fails the run), and measures the GDS that ``make layout`` built for that
cell.

7. Layout of fes_ota
====================

The OTA core is drawn by layout/fes_ota.py from the kit's PCells and
passes the kit's DRC and LVS in ``signoff run signoff/fes_ota.toml``
(72,892 um2, 3,423 fF of extracted wiring capacitance). The figures below
come from that configuration's extraction and from ``signoff sim`` on
signoff/feschop.toml, which simulates the extracted core.

7.1 Open-loop gain below the plan's budget
------------------------------------------

The OTA's open-loop gain is 78.7 dB at tt, 82.3 dB at ss_cold and 73.8 dB
at ff_hot on the extracted core (bench ota_loop), and the schematic reads
within 0.05 dB of these, so the sizing is the cause, not the layout. The
plan budgeted 80 dB at ss_hot for 1/(A beta) under 1.2 %. The first stage
gives 245 at ff_hot against 300, because the constant-gm bias raises the
current hot and the output resistance falls with it. No fix is made. The
project's row on the drawn core (ota_gain) holds 72 dB, where 1/(A beta)
stays under 2.8 %, which keeps the closed-loop gain 0.3 dB inside its
window with the chopper-edge loss of note 2.5.

7.2 CM margin lost in extraction
--------------------------------

The common-mode margin at ff_hot is 56.3 degrees on the extracted core
against 62.1 on the schematic (bench stab, sign-off run of commit a257d60
and its schematic repeat). The extraction adds about
75 fF to 90 fF on each output and about 110 fF on LOADA and LOADB, which
moves the loop's upper poles down. The margin stays 11 degrees above the
limit.

7.3 Sides loaded unequally
--------------------------

With straps ordered by first appearance, the first drawing put 11.8 fF
more on OUTP than on OUTN and 11 fF more on D1P than on D1N. Each pair's
straps now sit at equal distances from the middle of their band. After
the resizing of note 2.3 the extraction still shows OUTP 89.6 fF against
OUTN 74.5 fF and D1P 328.5 fF against D1N 323.6 fF. The cause of the
remaining difference is not isolated. The offset rows simulate it with the
rest of the extraction.

7.4 First DRC
-------------

The first DRC run failed on four rules: pSD.b between PMOS units (one pSD
now covers each PMOS row), M2.d and M4.d at single vias (the via pads are
now 0.4 um), M1.b at the ring corners (Metal1 runs along the side strips)
and Pin.f_M3 (the pin boxes are smaller).

7.5 Repairs of the drawn core
-----------------------------

A review of the layout script measured the straps and drops of the GDS it
built, and the script was mended as listed below. It now prints each
pair's strap and drop lengths. The figures of the table come from the
script's print and from the extraction of ``signoff run
signoff/fes_ota.toml`` before the repairs (commit ccad90f) and after them
(with Gm4, before its sinks).

- The second-stage row put the XM3P pieces at both ends and XM3N in the
  middle. The M3 pieces now sit in the middle and each pair's straps span
  the union of both partners' extents, so they match by construction.
- The straps of a pair sat at equal distances from the band's middle, but
  the P net was always nearest the devices, so its drops were shorter and
  the N drops crossed the P straps. The order is reversed in alternate
  rows, the resistor band is ordered the same way with ZP/ZN, SENP/SENN and
  Gm4's S4P/S4N as pairs, and the resistor array is centred.
- P1B ran 0.4 um from VBP for 82.6 um in the PMOS gate band, so each edge
  kicked the tail and source bias. P1B and P2B now sit at the band's outer
  edge behind a VDD strap, and P1 and P2 sit behind a VSS strap in the
  CMFB row.
- Row 1's INN strap ran 213.6 um beside row 2's D1P strap at 1.4 um, with
  no such neighbour on INP. Row 2's band now has VDD nearest row 1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - G2P, G2N strap in the second-stage row
     - 111.2, 9.3 um
     - 27.8, 27.8 um
   * - OUTP, OUTN strap in that row
     - 111.2, 20.4 um
     - 40.0, 40.0 um
   * - D1P, D1N drops, all bands
     - 419.2, 462.4 um
     - 388.8, 390.4 um
   * - G2P, G2N drops, all bands
     - 11.0, 69.4 um
     - 13.5, 68.7 um
   * - OUTP, OUTN drops, all bands
     - 15.2, 52.0 um
     - 21.6, 45.6 um
   * - OUTP, OUTN extracted wiring capacitance
     - 89.6, 74.5 fF
     - 93.8, 91.6 fF
   * - G2P, G2N extracted wiring capacitance
     - 58.2, 47.6 fF
     - 81.9, 83.2 fF
   * - P1B to VBP coupling
     - 10.1 fF
     - 0.02 fF
   * - D1P to INN, D1N to INP coupling
     - 29.3, 23.3 fF
     - 22.9, 22.9 fF

The outputs now differ by 2.2 fF in place of 15.1 fF. The straps of every
pair match, but the drop totals of G2, OUTP and OUTN and of the CMFB's
ESS and ESR stay unequal. They come from the CMFB and PMOS rows and the
resistor band, which stay unflipped under strict alternation. The union
straps add about 25 fF to each G2 node.

7.6 Gm4 in the pair's well
--------------------------

Gm4 is drawn as a third row inside the input pair's ring and well, its
fingers those of the pair, common-centroid with dummies on the axis, and
its degeneration beside the middle of the resistor array, which keeps the
rppd out of the n-well. The first DRC run with the third row failed LU.a
(86 markers), because the middle of the pair rows lay more than 20 um
from an n-tap. An n-tap strip between pair row 2 and the Gm4 row fixed
it. The strip first crossed the ring's side taps (Cnt.b), and the side
taps now start and end 0.3 um inside the ring's horizontal taps. The
sinks of note 2.8 sit in the cascode row, mirrored about the axis,
beside the cascodes whose sources they serve. The core is 79,124 um2.

8. Model
========

8.1 Model gain 0.1 dB above the transistors
-------------------------------------------

The first cut of the model read the closed-loop gain 0.10 dB above the
whole-IP transient at tt and 0.14 dB above it at ss_hot (model bench,
extracted OTA). It took the OTA's open-loop gain from an AC run with the
choppers held and charged no loss to the input at the chopper edges. Two
effects were missing, and both come from charge moved at every edge:

- CHmid reverses the first-stage outputs at every edge, so their
  capacitance C_D1 is charged by 2 V_D1 twice a period. To the first stage
  this is a resistance of 1/(4 f_ch C_D1) beside its own output
  resistance. The bench finds C_D1 (1.63 pF at tt) from the currents at
  D1 at 1 MHz, and the first-stage gain falls from 410 to 198 at tt, and
  the open-loop gain with it.
- The input plates AP and AN reverse at every edge as well, and recharge
  through the bridge and CHin. Averaged over whole periods they stand
  4 f_ch (R_bridge + R_on) Cin below the bridge, which is the chopper-edge
  loss of note 2.5: 1.34 % at tt and 1.77 % at ss_hot. It does not depend
  on how fast the plates settle, so the plan's view that the input
  current costs no gain was wrong (design review, DR-10).

The pair is over-neutralised, with a net gate-drain capacitance of
-78.5 fF at tt, and the model carries that term through the first stage's
gain. With these terms the model reads within 0.01 dB of the transistors
at every corner (model bench, nominal runs).

8.2 Swing edge
--------------

The model needs the output swing that the transistors give, which no
earlier bench measured. The model bench sweeps the OTA's differential
output in closed loop, biased by fes_bias, and takes the swing edge where
the incremental gain has fallen by 1 %. The edge is narrowest at ss_hot,
where the swing edge lies at +/-0.57 V to +/-0.63 V differential across
ten samples and the worst sample leaves 64 mV between full scale plus the
model's ripple peak and the edge (model bench, sign-off run of commit
a257d60).

8.3 Integrator offset read in a second state
--------------------------------------------

The model takes Gm3's offset Vos3 of each sample from a block run of
fes_rrl. The first version was an operating point with 10 Mohm across
each Cint, and in sample 1 at ss_hot it settled with CRP and CRN at
1.03 V. That read 1.33 mV of offset, left Gm4 off in the next deck and the
loop's time constant at 157 periods (model bench, two samples at ss_hot).
A transient of the same sample from the reset held the common mode at
0.363 V. The deck is now a transient from the reset with 1 Mohm across
each Cint, read 12 us after RRLEN rises, and the bench fails when the
integrator's common mode lies outside 0.15 V to 0.50 V.

9. Ripple-reduction loop
========================

fes_rrl senses the output through four 46 fF units of Cs a side,
demodulates with CHr on the chopper phases and integrates on 0.85 pF of
Cint, so Cs/Cint is 0.22. With gm4/gm1 of 1/70 and the main loop's ripple
factor of 64 to 84, the loop's time constant is 0.8 to 1.0 chopper
periods (model bench, nominal runs). The plan's Cs/Cint of 0.05 would
give about 4.7 periods, against its own limit of 1.3.

9.1 Integrator leak through a one-stage Gm3
-------------------------------------------

The first Gm3 was one stage with a resistive common-mode sense, and its
gain was 17. The rate bench read 0.82 of the design rate at tt (bench
rrl_loop, schematic). CHr swaps each Cs between the integrator's inputs,
which sit Vo/A3 apart, so every edge leaks 2 (Cs/Cint)/A3 of the output.
In the whole loop that leaves a ripple floor of CRP-CRN over A3, about
12 mV at full correction. Gm3 is now two stages with a gain of several
thousand, and the rate reads 0.98 to 0.99 of its design value at every
corner.

9.2 Reset level and start-up of the integrator
----------------------------------------------

Gm3's inputs tied to REF in reset let the output common mode reach the
CMFB's own reference through Cint, and the common mode rang between
0.16 V and 0.38 V for tens of us after the bias start (bench rrl_loop, tt,
schematic). Inputs shorted to the outputs allowed a second operating
point at ss_cold with the outputs high and the pair's tail starved. The
reset now ties the inputs to VBN and shorts CRP to CRN. At the fall of PD
the bias and REF are still near zero (REF read 8 mV 12 us after the fall
at ss_cold), so a latch holds the reset until RRLEN first rises, and RRLEN
low after that holds the integrator as planned.

9.3 Integrator CMFB margin
--------------------------

The first CMFB, with 2 Mohm sense strings and 96 fF feedforward, read
40 degrees at tt (bench rrl_stab, schematic). Feedforward of 0.3 pF and a
Miller capacitor of 1.2 pF, which also sets the CM crossover near
150 kHz, give 55 to 64 degrees over the corners.

9.4 Integrator offset above its budget
--------------------------------------

Gm3's offset read a sigma of about 1 mV with 100 um2 input devices and
small loads on the CMFB gate (four samples, tt). The kit's NMOS mismatch
coefficient is 3.9 mV um against 2.2 for the PMOS, so the loads counted
most. The CMFB now trims the tail, where mismatch is common mode, the
loads are fixed, long and degenerated, and the pair is 300 um2: a sigma of
0.275 mV over ten samples at tt (3 sigma 0.83 mV against the 0.7 mV
budget, bench rrl_offset). The model's block run of the same offset reads
0.56 mV to 0.84 mV in four samples at tt and ss_hot. Since the loop settles
where the ripple's square-wave part balances Vos3, this is the floor of
the ripple at rest, which the ripple rows hold to 2 mV.

9.5 Ripple at full scale
------------------------

At full scale the ripple peak about the period average reads 49.5 mV at
tt (bench gain, extracted OTA, the loop in place) against the 2 mV of its
row, while its square-wave part, the ripple the loop removes, reads
0.09 mV. The peak is a glitch of about 50 mV in the first 0.3 us after
each chopper edge. CHfb moves Cfb's bottom plate from one output to the
other, and Cfb times twice the output (100 fC at full scale) is shared with
the 2 pF load, Cfb/(Cfb + CL) times 2 Vout, about 48 mV differential,
before the output stage restores it. The glitch has the same sign at both
edges of a period, and a loop that demodulates on the chopper phases
cannot reach it. The run without the loop and three attempts are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt (bench gain, tt, extracted OTA)
     - ripple_fs_mv
     - gain_db
   * - No loop (commit ccad90f)
     - 52.7
     - 39.877
   * - No loop, 320 kohm of rppd in series with each Cfb, so that the
       feedback charge moves with the input plates' 40 ns recharge
     - 52.9
     - 40.025
   * - The loop in place
     - 49.5
     - 39.916
   * - The loop with the series resistor of the second attempt (tt,
       ss_cold)
     - 50.0, 47.1
     - 40.031, 40.002

The series resistor removed the 1.3 % gain loss of note 2.5 but not the
glitch. With the loop it also held the wake-up of five of twenty samples
past 50 us (bench wake_release, tt and ss_cold) and stopped two gain runs
on a short time step, so it was not kept. The row stays on the pending
list with its best figure.

9.6 Ripple at rest
------------------

The ripple peak at rest reads 0.49 mV to 2.9 mV over the samples, while
its square-wave part reads at most 0.21 mV (bench offset, extracted OTA).
In the samples over 2 mV the peak is a glitch of 2 mV to 2.8 mV in the
first 0.3 us after each chopper edge, of one sign at both edges, so a
loop that demodulates on the chopper phases cannot reach it. Its source
is not isolated. It varies from sample to sample, which points at the
mismatch of the charge that the chopper switches inject. Three attempts were recorded in the row's
out_of_reach list: the first loop (12 of 40 samples over 2 mV, schematic
OTA), the loop with Gm4's sinks and the plates held on VBN (7 of 40,
extracted OTA) and the loop with its output filter (2 of 10 at tt). The
row stays on the pending list with its best figure. The convergence row
reads the square-wave part, since the glitch holds the peak's ratio near
1 in a settled loop.

9.7 Wake-up held by the loop's release
--------------------------------------

With the loop running, the wake-up after the longer reset read 42 us to
51 us over ten samples at ss_cold, against 40.6 us to 42.4 us with RRLEN
held low (bench wake_release, extracted OTA, six samples each). The
chopper-edge step of note 2.5 passes Cs at every edge, so CRP-CRN carried
about 4 mV at the chopper frequency in step with the phases. Gm4 puts it
on D1 ahead of CHmid, which turns its in-phase part into a DC shift of
about 1 % at full scale. The shift appears when RRLEN rises, 40 us after
the release, and the one-period average took another 10 us to come
within 1 % of its new final value. A larger Cint (1.3 times) gave 42.2 us
to 50.4 us. A filter of 1 Mohm a side into 2.5 pF across the outputs of
fes_rrl, a pole at 32 kHz against a loop crossover near 16 kHz, gave
41.0 us to 43.0 us for the same samples, but made some runs stop on a
short time step (note 3.16), so it was taken out. The row of the samples
stands on the pending list with these three attempts. A blanking of Cs
around each chopper edge, or a hold of CRP and CRN that updates once a
period, would remove the chopper-frequency part at its source and is the
next step.

The stops came from floating nodes of off stacks and were cured by a
shunt in the decks (note 3.16), so the filter is back in fes_rrl as the
fourth attempt. With it, ten samples at ss_cold read 41.0 us to 43.0 us
(``signoff sim signoff/feschop.toml wake_release --corner ss_cold
--samples 10``, extracted OTA, reltol 1e-3, 1 Tohm shunt), and the row is
met. The gain at ss_cold read 39.81 dB against 39.86 dB without the
filter (sign-off run of f4b6056), the ripple at rest of the worst sample
there 2.41 mV against 2.49 mV without it at the same tolerance, the
integrator's rate over its design value 0.93 to 0.96 over the corners
(rrl_loop, schematic) and the noise at ff_hot 21.23 nV/rtHz against
21.19.

In the sign-off run of commit 9f81ad6 the model's loop time constant,
which takes the integrator's rate at fes_rrl's ports over the model
bench's first periods, read 0.88 to 1.28 periods against at most 1.00
before the filter (run of f4b6056). The filter's lag of about half a period
lowers the rate read over those periods; the budget is 1.3. The test
gain's delta_db read 0.27 to 0.33 dB over the corners against 0.17 to
0.27 dB in the run of f4b6056, against its limit of 0.5 dB. At ff_hot it
read 0.327 dB at reltol 1e-4 against 0.330 dB at 1e-3 (``signoff sim``,
extracted OTA), so the move comes with the filter, not the tolerance;
its path into the test-mode read is not isolated.
