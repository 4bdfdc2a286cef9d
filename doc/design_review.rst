=======================
feschop design review
=======================

1. Findings of the plan's review
================================

The plan was reviewed by reading and hand calculation before any design
work, and each finding below was fixed in the plan. The last column gives
the bench, corner and figure that show the finding closed, with the value
read in the sign-off run ``signoff run signoff/feschop.toml`` that
``.ci/run`` made on a clean clone on 2026-12-25 (commit a257d60). Rows that
hold fes_ota simulate its extracted layout with the other blocks as
schematics; rows on fes_bias, fes_inet or the sequencer alone simulate
schematics or RTL. Figures of the model say so.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Bench, corner and figure
   * - DR-1
     - serious
     - A separate short switch between AP and AN forms a divider with the
       bridge, so AP-AN keeps 12 % of the test step and the test gain
       reads 1.1 dB low.
     - No separate switch. The CHin switches put AP and AN both on INN and
       move AP to INP for the step.
     - testgain, every corner, extracted OTA: V(AP)-V(AN) at the end of
       STOP is at most 2.8e-5 % of the step, against 1 %.
   * - DR-2
     - serious
     - The CMFB sense resistors inside fes_ota leave no place to break the
       common-mode loop, so its margin cannot be measured.
     - fes_ota has SENP and SENN as ports, tied to OUTP and OUTN in
       fes_afe.
     - stab, every corner, extracted OTA: pm_cm_deg 56.3 (ff_hot) to 67.3
       (ss_cold). The planted fault cmfb_gain (DR-13) reads 35.4 at
       ff_hot and is caught by stability_cm.
   * - DR-3
     - serious
     - Bias, reset and settling in series with one-period averaging give
       t_wake of 50 to 60 us.
     - Reference starts inside the reset, which ends on the second rising
       CLK edge after PD falls. Loop bandwidth of at least 50 kHz.
     - wake, every corner, both PD phases, extracted OTA: t_wake 37.0 to
       42.2 us with PD 1 ns after an edge (reset 20.0 us), 27.0 to 32.2 us
       with PD 1 ns before one (reset 10.0 us).
   * - DR-4
     - serious
     - An unbuffered VCMI leaves the summing nodes 70 to 230 mV low at
       release.
     - VCMI is buffered (30 kohm at most). RS holds SP, SN, FP and FN on
       VCMI through the reset.
     - wake, every corner, both PD phases, extracted OTA: summing-node
       common mode less VCMI at release -0.10 to +0.11 mV, against 20 mV.
       The pair's V_SD at release is 293 mV at ss_cold.
   * - DR-5
     - serious
     - The bridge on the measured supply reads 318 uW.
     - The bridge has its own source. Power is read at the IP's VDD pin.
     - power, tt, extracted OTA: IP 35.5 uA (42.6 uW) and bridge 240 uA,
       read apart.
   * - DR-6
     - serious
     - A fixed bridge imbalance on VDD misreads the gain by up to 0.9 dB
       at the supply limits.
     - The imbalance follows {vdd}. The gain divides by the open-circuit
       difference from the bench's resistors and supply.
     - gain, every corner, extracted OTA: open-circuit input 5.000 mV
       printed beside gain_db of 39.78 (ss_hot) to 39.89 dB (ff_hot).
   * - DR-7
     - serious
     - Mid-rail switches sized at tt rise several times in resistance at
       ss_cold, and an FP-FN short leaves I R on Cfb at release.
     - Every mid-rail switch sized at ss_cold, 1.08 V. FP and FN go to
       VCMI through RS while CHfb is open.
     - inet_switch, ss_cold, schematic: CHin on-resistance 1.52 kohm at
       0.54 V, against 2 kohm. gain_swing, ss_cold, ten mismatch samples,
       extracted OTA: output peaks 0.247 V to 0.834 V, inside 0.15 V to
       0.93 V. wake_mismatch, ss_cold, ten samples, extracted OTA: t_wake
       40.6 to 42.0 us, against 50 us.
   * - DR-8
     - serious
     - With TSEL high the tester's 10 pF and 1 Mohm hang on OUTP, and a CM
       loop placed against 2 pF loses its margin.
     - stab runs with TSEL high and the ATEST load. The CM crossover is
       placed against that load.
     - stab, ss_hot and ff_hot, extracted OTA: pm_cm_deg 65.4 and 56.3.
       testgain through ATEST reads 39.96 to 40.23 dB.
   * - DR-9
     - minor
     - A bias test copy of I0 into 1 Mohm leaves saturation at ss_hot and
       ff_hot.
     - The test copy is I0/4.
     - bias_op, every corner, schematic (row test_copy): I(ATEST) 0.988
       (ss_hot) to 1.001 (ff_hot) times I0/4, against 0.98 to 1.02.
   * - DR-10
     - minor
     - The gain budget charged 1 % to the input impedance, which was
       taken to cost no gain, so a model carrying it would disagree with
       the transistors.
     - The finding was wrong. The input plates stand 4 f_ch (R_bridge +
       R_on) Cin below the bridge when averaged over whole periods, which
       the model carries (design note 8.1). The input current is a
       datasheet figure.
     - model, every corner, model against the whole-IP transient at the
       same corner: input loss 1.34 % at tt and 1.77 % at ss_hot, and the
       gains agree within 0.007 dB (row model_gain).

2. Cases of the second review
=============================

Three more cases came from a second reading of the plan and the
specification. Each is kept as a row of the project's configuration where a
bench can show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Bench, corner and figure
   * - SR-1
     - The summing nodes have no DC restore, so a CLK duty D turns the OTA
       offset into an input offset of 1.1 Vos (2D-1). At 51 % and 2.5 mV
       this alone is 55 uV.
     - CLK duty tolerance of 50 +/- 0.4 % in the pin table. The budget
       gains a term of at most 22 uV at the 2.5 mV OTA offset limit.
     - offset_duty, tt, ten samples at 50.4 %, extracted OTA: at most
       11.4 uV, against 50 uV. ota_offset, ten samples a corner, extracted
       OTA biased by fes_bias: at most 0.61 mV at ss_cold, against 2.5 mV.
   * - SR-2
     - No bench checks that ripple and full scale together stay unclipped
       in every mismatch sample.
     - The offset bench prints each sample's ripple peak and output
       levels. Row gain_swing reads the full-scale gain of ten samples at
       ss_cold.
     - gain_swing, ss_cold, extracted OTA: 39.80 to 39.83 dB, peaks
       0.247 V to 0.834 V. offset, every corner: ripple peak at most 66 mV
       (ff_hot, sample 6). model_ripple_swing, ten samples a corner, model
       with the transistors' swing: at least 64 mV of margin (ss_hot,
       sample 9).
   * - SR-3
     - The strobe's trigger, width and timing are undefined, and the
       tester cannot tell which state it reads.
     - Rising-edge trigger through a two-flop synchroniser, high and low
       for at least two CLK periods, N_T of 4 periods, and a BUSY pin. The
       read points are counted from the rise of BUSY.
     - logic, self-checking bench with strobes held across the sequence
       and across release: failures 0. The planted level-trigger fault
       fails logic_bench. testgain, every corner, extracted OTA: BUSY
       rises 28.0 us after the strobe.

3. Review of the drawn-core and model steps
===========================================

The work orders for the drawn core and for the model, flow and datasheet
were read against the specification, the plan, the landed project and the
sign-off tool's documentation, without simulation. Each finding below
changed the work as its fix says, and the last column gives the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Bench, corner and figure
   * - DR-11
     - serious
     - Whole-IP transients already took about 150 CPU-minutes, and ten
       wake samples, extraction, the drawn block's own sign-off, faults,
       the model's reference runs and the flow add more.
     - The wake row with mismatch holds t_wake only, from one release
       (the longer reset). Benches are shortened, never rows or samples.
     - Whole ``.ci/run`` time in the README: the first whole run on the
       extracted OTA took 33.7 minutes and 249 CPU-minutes; after the
       bench changes of design note 3.10, 21.6 minutes on 8 cores and
       156 CPU-minutes. With the model, the flow and the Cfb fault,
       26.2 minutes and 182 CPU-minutes (commit 91c39c8). The model's
       whole-IP transient runs in its nominal runs only; its sample runs
       take 10 s to 16 s of block simulation each.
   * - DR-12
     - serious
     - A circuit fault such as Cfb of two units moves the model and its
       transistor reference together, so model_gain stays met and the
       fault is not caught through the model.
     - A row of the project's own on an absolute model figure, named by
       the fault.
     - cfb_two_units fault (Cfb of two units in fes_inet and its
       generator): model_closed_gain reads 33.80 dB (ss_hot) to 33.87 dB
       (ff_hot) on the patched copy, against 39.2 to 40.4 dB, so the fault
       is caught. Its transistor reference moves with it (33.80 to
       33.88 dB), and gain_err_db stays at 0.005 to 0.008 dB, so
       model_gain stays met and the model follows its netlist.
   * - DR-13
     - serious
     - Once fes_ota is drawn, a patch to its schematic changes no
       simulation in the models configuration, so the CMFB fault of DR-2
       is lost.
     - The CMFB fault patches the schematic and the layout script alike,
       so LVS matches and the extraction carries the slip. Its entry
       names stability_cm.
     - cmfb_gain fault (replica resistor RRC at four times its length,
       design note 2.6): stab at ff_hot on the patched, extracted copy
       reads 35.4 deg, against 45. The review's own slip (degeneration at
       a quarter length) reads 61.0 deg on the schematic and is not
       caught, so it is not planted.
   * - DR-14
     - serious
     - Per-sample comparison of the model's ripple with the offset bench
       pairs different random draws.
     - Compare sets at each corner (worst and spread), never sample n
       with sample n.
     - ``.ci/run`` prints both sets at each corner after the sign-off
       run (model.compare_ripple). Worst and spread, offset bench against
       model, in mV: tt 64.8 and 63.0 against 45.9 and 44.2, ss_cold 60.5
       and 59.4 against 42.5 and 40.1, ss_hot 52.8 and 51.0 against 36.7
       and 35.6, ff_hot 66.1 and 63.2 against 49.1 and 48.2. The sorted
       sets lie together for nine of ten samples at every corner and part
       at the largest draw (doc/offset_ripple.png).
   * - DR-15
     - serious
     - From NORMAL with PD low nothing but a strobe leaves the state, so
       a sequencer that powers up in NORMAL gets no wake reset. The
       synchroniser repair also moves the lines that the strobe_level
       fault rewrites.
     - PD must be high while VDD ramps (README, section 3). With PD low,
       every other state returns to NORMAL through WAKE within 14 CLK
       periods, and the state encoding is kept through synthesis. The
       fault patch is made again against the repaired sequencer.
     - logic, RTL: failures 0 over 256 state cases (codes 0 to 7, counts
       0 to 7, three release kinds, PD low), longest return 14 periods.
       strobe_level fault: logic_bench fails (faults check of
       ``signoff run``).

4. Cases of the drawn-core step
===============================

The cases below were found or closed in the step that drew fes_ota. Each
names the bench that covers it, with the figure of the run of section 1
(commit a257d60) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Fix
     - Bench, corner and figure
   * - Stretch noise missed at ss_hot and ff_hot
     - Tail of 16 units, pair and loads doubled, Miller capacitors and
       the CMFB replica doubled (design notes 2.3 and 2.4).
     - noise, extracted OTA: 20.0 (tt), 18.6 (ss_cold), 23.5 (ss_hot)
       and 21.5 nV/rtHz (ff_hot), so the 25 nV/rtHz stretch is met.
       power, tt: 42.6 uW. NEF 5.8 at tt. Every met row stays met.
   * - Test copy 2 % low at ss_cold
     - One unit copy split four ways by narrow, long devices (design note
       1.5).
     - bias_op, every corner, schematic (row test_copy): 0.988 (ss_hot)
       to 1.001 (ff_hot), against 0.98 to 1.02.
   * - OTA offset measured with an ideal bias
     - The ota_offset bench biases fes_ota from fes_bias, so the bias
       mirrors' mismatch is in the figure.
     - ota_offset, ten samples at each corner, extracted OTA: at most
       0.61 mV (ss_cold, sample 2), against 2.5 mV.
   * - Wake-up not run with mismatch (DR-7, DR-11)
     - Row wake_mismatch: one release 1 ns after a CLK edge, ten samples
       at ss_cold.
     - wake_release, ss_cold, ten samples, extracted OTA: 40.6 to
       42.0 us (sample 5), against 50 us.
   * - Output step at each chopper edge
     - Recorded for the model (design note 2.5), which carries it as the
       input plates' loss of design note 8.1.
     - Scratch analysis of the gain bench, schematic: 61 mV (tt), 62 mV
       (ss_hot), 58 mV (ff_hot), period average 1.22 % to 1.44 % below
       the level before an edge.
   * - Strobe inside the wake reset started a sequence
     - The synchroniser's previous sample counts as high until normal
       mode (design note 4.1).
     - ``make strobe_reset``, tt, extracted OTA: busy_rises 0, read
       492.9 mV (1.8 mV on the schematic before the fix). logic:
       strobes at both reset lengths and through a sequence, failures
       0.
   * - BUSY undefined in power-down
     - The pin table states BUSY high while PD is high.
     - logic: outputs checked 1 ns after PD rises and at every edge while
       PD is high, failures 0.
   * - Crossings of the ranges
     - Test copy splitters narrow and long (design note 1.5), ota_loop
       phase wrap (note 3.9).
     - ``make crossings``: 35 runs, every row met (design note 5).
   * - Planted faults
     - cmfb_gain (circuit, schematic and layout), pair_finger (layout),
       strobe_level (logic).
     - faults check of both sign-off runs, all caught: cmfb_gain by
       stability_cm (35.4 deg at ff_hot, extracted), pair_finger by lvs
       (17 PMOS in the layout against 16), strobe_level by logic_bench
       (16,129 failures with the logic bench of section 5).

5. Cases of the model, flow and datasheet step
==============================================

The cases below were found or closed in the step that added the model, the
sequencer's flow and the datasheet. Figures come from the run of section 1
(commit a257d60) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Fix
     - Bench, corner and figure
   * - Model against the transistors
     - The model carries the first stage's load from CHmid and the input
       plates' loss at the chopper edges (design note 8.1). Its whole-IP
       reference runs in the model bench's own nominal runs.
     - model, every corner (row model_gain): gain_err_db 0.0013 (ss_hot)
       to 0.0074 dB (ff_hot), against 0.3 dB. The model's gain reads
       39.79 to 39.88 dB (row model_closed_gain).
   * - Ripple against the swing (DR-11, DR-14)
     - Row model_ripple_swing: ten samples at every corner, block
       simulations only. The swing is where the OTA's incremental gain in
       closed loop falls by 1 % (design note 8.2).
     - model, ten samples a corner: margin at least 64 mV (ss_hot,
       sample 9), where the swing is narrowest (+/-0.61 V differential).
       Sets compared with the offset bench in DR-14.
   * - Flow slack at each corner
     - CORNERS slow and fast, 5 % derate, hold margin 0.1 ns, binary
       state register kept (flow/config.mk, flow/constraint.sdc).
     - flow: setup slack 3.84 ns (slow) and 4.53 ns (fast) on the 5 ns
       bound of PD and TSTB to the registers, hold slack 0.359 ns (slow)
       and 0.121 ns (fast), 0 routing violations. sequencer_gates: 0
       failures in 77 gate-level cases, longest return 14 periods.
   * - Logic bench repeated the detector it checked
     - The bench judges every CLK edge, PD change and output change
       against its own model of the operating rules (design note 4.1).
     - logic, RTL: 45,918 cycles and 1,568 sequences, failures 0.
       strobe_level fault: 16,129 failures.
   * - Power-down current above its aim at ff_hot
     - NMOS switch at the foot of R (design note 1.3).
     - bias_op, schematic: 0.5 nA (tt) to 26 nA (ff_hot), from 35 nA
       and 465 nA. power, tt, extracted OTA: the whole IP 13 nA in
       power-down.
   * - Summing nodes off their level in the held benches
     - 100 Mohm to VCMI in the noise and stab decks (design note 3.12).
     - noise, extracted OTA: 18.6 to 23.5 nV/rtHz, summing nodes within
       6 mV of VCMI in a scratch operating point at ss_cold.
   * - Cfb fault caught only through the model (DR-12)
     - Row model_closed_gain, named by the fault entry cfb_two_units.
     - faults check: caught at every corner (33.80 to 33.87 dB), with
       model_gain met under the fault (0.005 to 0.008 dB).
   * - Fault builds raced in the temporary folder
     - ``make layout`` gives the kit's PCell library a temporary folder of
       its own (design note 3.11).
     - faults check: three of three caught.
   * - Window run with the routed sequencer in place of d_cosim
     - The generated deck runs without KLU (design note 4.3).
     - ``make flow-window``, tt, extracted OTA with the gate netlist on
       the kit's cell SPICE, outside CI: 39.84 dB in the second window,
       2.62 uW over the window.

6. Review of the ripple-reduction loop and the second gain range
================================================================

A reviewer read the plan of the ripple-reduction loop and the second gain
range by hand calculation, and each finding changed the plan as its fix
says. The loop is built in this step, so the rows below on the 40 dB
range name the runs that cover them. Figures come from the sign-off run
of section 7 on the extracted OTA unless another run is named, and the
28 dB range is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Bench, corner and figure
   * - DR-16
     - serious
     - CHr moves 2 Cs Vos3 onto Cint at every edge, so the ripple settles
       at Gm3's offset Vos3, and 2 um2 input devices miss a 2 mV row in
       four samples of ten.
     - Gm3's input devices of 300 um2, its CMFB on the tail and fixed,
       degenerated loads (design note 9.4). CHr is built of matched
       transmission gates.
     - rrl_offset, tt, ten samples, schematic: sigma 0.275 mV, 3 sigma
       0.83 mV against the 0.7 mV budget. offset, every sample: the
       square-wave part of the ripple at rest at most 0.20 mV. The
       peak, held by a glitch at each edge, is the pending row
       ripple_rest (design note 9.6).
   * - DR-17
     - serious
     - With Cs fixed the loop's time constant follows g/beta, and at 40 dB
       two periods still leave 3.4 mV.
     - Cs/Cint of 0.22 for at most 1.3 periods; Cs is four units a side,
       so the next step can switch it with the range.
     - model, every corner: tau_rrl 0.88 (ff_hot) to 1.28 periods
       (ss_hot). rrl_loop, every corner: rate 0.93 to 0.96 of
       4 Cs/Cint (row rrl_rate, 0.7 to 1.3).
   * - DR-18
     - serious
     - The output step at release passes Cs and puts 30 mV to 49 mV on
       CRP-CRN if the integrator runs.
     - RRLEN from fes_ctrl rises two periods after each wake reset; the
       integrator holds with its plates on VBN until then. Ripple rows in
       the gain deck's last periods as well as the offset deck.
     - logic: 1,781 RRLEN rises checked against the reference model, 0
       failures. gain, every corner: CRP-CRN within 1.1 mV of zero at
       the reads of a nominal run. ripple_fs: pending (design note 9.5).
   * - DR-19
     - serious
     - Gm3's CMFB is a loop of its own, and nothing showed its margin or
       the loop's convergence.
     - rrl_stab with a probe in the integrator's CMFB loop, CHr held; row
       convergence on the square-wave ripple 3 and 6 periods after RRLEN.
     - rrl_stab, every corner: 53.2 (ff_hot) to 62.5 degrees (row
       rrl_stab_cm). offset, every sample: convergence at most
       0.18 (row convergence, 1 at most).
   * - DR-20
     - serious
     - The loop lengthens every whole-IP transient and the budget of
       200 CPU-minutes had 25 left.
     - One deck timed at tt first (gain: 145 s to 175 s). The decks that
       read averages or the wake-up solve at reltol 1e-3 where their
       figures moved by under a tenth of their margin (design note 3.13).
     - the whole ``.ci/run``: 222 CPU-minutes (README, section 4).

7. Cases of the ripple-reduction step
=====================================

The cases below were found or closed in the step that added the
ripple-reduction loop. Figures come from ``signoff run`` of both
configurations on commit f4b6056 (extracted OTA) unless another run is
named; design notes give the scratch runs.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Fix
     - Bench, corner and figure
   * - Loop's sign reversed
     - Planted fault rrl_phase: CHr's phases exchanged.
     - faults check: rrl_rate reads about -0.95 at every corner, caught.
   * - Planted faults after this step's changes
     - cmfb_gain and pair_finger made again on the new layout script,
       strobe_level on the new RTL; cfb_two_units applies unchanged.
     - faults check: five of five caught (fes_ota.toml one, feschop.toml
       four).
   * - CM margin lost to the loop's sense plates
     - Plates held on VBN in place of the CMFB's reference (design note
       2.9).
     - stab, ff_hot: 41.6 degrees with the plates on REF, 48.4 degrees
       now (row stability_cm, 45 at least).
   * - Swing lost to Gm4's tail current
     - Sinks of I0/2 at the loads' cascode sources (design note 2.8).
     - model, every sample: swing margin at least 21 mV (ss_hot, row
       model_ripple_swing), where it read -64 mV in two samples before.
   * - Wake-up held by the loop's release
     - Output filter of fes_rrl (design note 9.7).
     - wake_release, ss_cold, ten samples: 41.0 to 43.0 us (row
       wake_mismatch), from 42 to 51 us.
   * - Second-stage straps of the drawn OTA
     - M3 pieces in the middle, straps on the union of both partners'
       extents (design note 7.5).
     - layout script: G2P and G2N 27.8 um each, from 111.2 and 9.3 um.
       Extraction: OUTP and OUTN 93.8 and 91.6 fF, from 89.6 and 74.5 fF.
   * - Strap order and drops
     - Order reversed in alternate rows, resistor band ordered as pairs,
       array centred (design note 7.5).
     - layout script: D1P and D1N drops 388.8 and 390.4 um, from 419.2 and
       462.4 um. G2, OUTP and OUTN drops stay unequal.
   * - Chopper phase beside bias
     - P1B and P2B behind a VDD strap, P1 and P2 behind a VSS strap.
     - extraction: P1B to VBP 0.02 fF, from 10.1 fF.
   * - Summing node beside the other side's drain
     - VDD nearest row 1 in row 2's band.
     - extraction: D1P to INN and D1N to INP 22.9 fF each, from 29.3 and
       23.3 fF.
   * - True cause of the cmfb_gain fault
     - The patch and design note 2.6 name it: the fourfold resistor leaves
       the cascodes about 10 mV from drain to source.
     - stab, ff_hot, scratch copies: 35.9 degrees under the fault; the
       same pole move alone costs 5.8 degrees.
   * - Test sequence at power-up with PD low
     - README and datasheet say one sequence may run; the state bench sets
       every pattern (design note 4.4).
     - logic: 8,192 state cases, 124 patterns start a sequence, none
       starts two.
   * - Closing reset described as a state of N_T periods
     - README section 3 and datasheet section 5 give SHORT, STOP and STEP
       N_T = 4 periods and the closing reset two.
     - logic: the reference model follows that text, 0 failures.
   * - Reset test looked at the outputs twice
     - Unknown outputs counted at every CLK edge and output change from PD
       high on, TSTB unknown until after the release.
     - logic: 51 checks, 0 unknown outputs.
   * - Held AC operating points by transient fallback
     - 1000 Newton iterations, and a seeding op in the noise deck (design
       note 3.14).
     - noise and rrl_stab: the analyses converge in DC. ota_offset and
       stab: see the two cases below.
   * - ota_offset's fallback point unsettled
     - The fallback runs 20 ms in place of 10 us; a held transient of
       20 ms from the point ends the deck (design note 3.14).
     - ota_offset, forty samples: the offset read at the end of the
       transient within 0.12 uV of that read at the point (row
       ota_offset_point, 25 uV at most), where the short fallback's points
       moved by 284 mV to 296 mV.
   * - stab's point at ff_hot by the transient fallback
     - With the loop's output filter the point falls back at ff_hot; the
       fallback runs 10 ms and a held transient of 20 ms ends the deck
       (design note 3.14).
     - stab, ff_hot: the common modes, VBP and VBN move by 0.0001 mV over
       the held transient (row stab_point, 1 mV at most), where the summing
       nodes moved by 290 mV from the 10 us fallback's point.
   * - Sample runs stopped on floating nodes
     - 1 Tohm from every node to ground in the whole-IP transient decks,
       a stand-in for the junction leakage that the kit's PSP models leave
       out (design note 3.16).
     - offset, gain and wake_release, ss_cold, ten samples each: thirty of
       thirty ran, where six of thirty stopped; every run of the sign-off
       run of 9f81ad6 gave its values.
   * - Whole run over its CPU budget
     - reltol 1e-3 in the whole-IP transient decks but power (design note
       3.13).
     - offset, ss_cold, ten samples: 551 against 947 CPU-seconds, offsets
       within 0.024 uV. Whole ``.ci/run`` of 9f81ad6: 178 CPU-minutes and
       26.1 minutes, from 222 and 31.5.
   * - Noise curve titled as the amplifier's below 10 kHz
     - The plot marks the bench's band and fits the held OTA's white and
       1/f noise (design note 3.15).
     - noise, extracted OTA: 1/f corner 13 to 15 kHz.
   * - Main command failed on a clean clone
     - Every simulating target builds the RTL image and the layout; a test
       runs ``make -n`` of the README's main command on a clean tree.
     - tests/test_make.py, in ``.ci/run``.
   * - Parked configurations skipped by CI
     - .ci/run and ``make signoff`` run every configuration in signoff/.
     - ``.ci/run``: both configurations run.
   * - Offset figures silent on TSEL
     - The offset rows and both pin tables name TSEL low, and the
       datasheet says the offset stretch is missed with TSEL high.
     - None. The offset benches never raise TSEL.
