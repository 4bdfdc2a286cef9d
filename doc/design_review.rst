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
