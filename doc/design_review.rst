Design review
=============

The plan of quasi-radix was reviewed before any circuit was designed, by working concrete cases through it at the worst corner and by recomputing its budgets. Each fault that could be shown is listed below with its severity, the fix that the plan or the design now carries, and the bench or test that covers it. A second reading of the plan added the cases B1 and B2. The first transistor-level build was then read block by block and its whole-converter run repeated with the stage nodes, phases and controls saved, which gave R9 to R14; the changed plan was read once more (R15 to R21), and R22 came from the runs of that review. R23 came from the stage decks of the model's parameters. The review of the build that converts at every corner added R24 to R38, of which R24, R31, R35, R36 and R37 are in the table. R39 came from settle runs with a finer time step.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With array B crossed in amplify, the residue on the OTA outputs runs + - - + + - - over r1 to r11. Negating the decisions latched in B cycles instead of weighting them codes +0.9 V as 575 and leaves the radix search without a root.
     - The DAC takes the raw comparator outputs. The logic weights each decision with p = + + - - + + - - + + - -, a parity bit toggled after every B amplify phase, in the code sum and in the calibration jump alike.
     - logic test cases at the four DC inputs and at +0.9 V (tests/logic); adc_dc
   * - R2
     - serious
     - The reference pin charges through 25 ohm into 100 nF (tau 2.5 us). Calibrating 16 cycles after reset sees VREFP at 0.66 V and rising, so the radix is 2 % off and the DC inputs miss by up to 4.6 LSB.
     - The logic waits 96 cycles (16 us) after reset, with the analog clocked for the first 16 only. adc_dc ramps the supplies and the reference together from zero.
     - adc_dc from power-up; startup prints the reference settling beside the common mode
   * - R3
     - serious
     - Shorting the Cs bottom plates for d = 0 leaves their common mode at VCM while d = +/-1 moves it to 0.5 V. With Cs P/N mismatch the step becomes a residue error at every change of d that the calibration cannot see.
     - d = 0 puts both Cs bottom plates on VMID = VREFP/2 (rppd divider with MIM decoupling), so the DAC common mode is 0.5 V for every decision.
     - mdac_cm bench (row dac_common_mode): summing-node common mode for d = -1, 0 and +1. The run completes and shows 69 mV at tt, because the VMID buffer cannot sink the d = 0 DAC charge (listed in signoff/pending). A two-stage VMID buffer with an NMOS sink output reads 0.28 to 0.68 mV at the four corners (signoff sim, outside CI) and waits on the branch vmid-buffer, because with it adc_dc stopped at tt, at fast_cold and in the first two mismatch samples
   * - R4
     - serious
     - adc_dc runs eight times (four corners, four mismatch samples) on all eight cores. If one run takes 10 to 30 minutes the whole of CI waits behind it.
     - One adc_dc run at tt is timed and recorded, the bench gets its minutes with margin, no planted fault aims at it, and the analog is static during the reference wait and the radix search.
     - CI wall time and the adc_dc run time in the README
   * - R5
     - serious
     - At slow_hot every cap_cmim is 10 % larger, so 0.55 mS of OTA transconductance leaves 0.84 mV of settling error at 70 ns against 0.5 mV.
     - The OTA is sized for at least 0.65 mS a side at slow_hot, for 0.25 mV at 70 ns.
     - settle at slow_hot
   * - R6
     - minor
     - The summing-node common mode spans more than 0.45 to 1.0 V: about 0.17 to 0.31 V at fast_cold with the input common mode 0.2 V high, and 1.1 to 1.2 V at slow_cold with it 0.2 V low and d1 = 0.
     - The span is stated per corner, and the input pair, tail and fold devices are checked for saturation at both cases.
     - saturation bench at fast_cold and slow_cold (row summing_node_saturation, listed in signoff/pending until it reads the extracted core)
   * - R7
     - minor
     - Each cycle adds Vos/beta (2.33 Vos) to the residue, so the crossed sum is 0.46 Vos. An offset budget at 1.3 sigma fails 4.4 % of four-sample sets.
     - Offset is budgeted at 2.5 sigma, which needs sigma(Vos) of at most 1.2 mV from the kit's mismatch data.
     - sigma(Vos) of 0.92 mV at tt from the kit's mismatch coefficients, written beside the OTA's devices in spice/ota.spice; dc_code_error_mismatch
   * - R8
     - minor
     - Split Cs halves for d = 0 cannot be drawn with 15 units. 7 against 8 gives a DAC error of 1/15 V.
     - No split halves. d = 0 uses VMID (R3).
     - mdac_cm residue at d = 0 (residue_zero_mv, 10 mV at tt from a 0 V input, the comparators' own decision)
   * - B1
     - serious
     - The OTA inputs are never reset. After an over-range sample the OTA clips, its inputs end the conversion about 0.4 V apart and share that charge with array A in the next cycle 1, so the next code is off by about 40 LSB.
     - Both summing nodes are tied to VX in every phase 1, and so while the analog is idle.
     - adc_dc converts an over-range input directly before -0.85 V (row overrange_recovery)
   * - B2
     - serious
     - The corners move AVDD and DVDD together, but the hardest case for the 1.2 V to 3.3 V level shifter is ss, -40 C, AVDD 3.6 V with DVDD 1.08 V. A shifter that sticks or skews its edges past the 2 ns non-overlap gap there fails inside the allowed supplies.
     - A phase bench drives the clock generator and every level shifter into transmission-gate loads at both supply crossings and checks switching and non-overlap at the switch gates.
     - phases bench at the corners and at both supply crossings (rows phase_gap and phase_stuck with their crossing variants)
   * - R9
     - serious
     - The logic moves its phase-2 controls at the rising clock edge, while phase 2 ends a lead delay later. At slow_hot amp_a, force and the decision select rose inside the tail of cycle 0's phase 2, so the DAC, feedback and summing switches closed while array A was still sampling. The forced residue came out at +0.726 V instead of +0.9375 V and the radix search ended at its bound.
     - clockgen latches samp_in, cal, amp_a, amp_b, force and force_hi while ph1 is high and rst_a, rst_b while ph2 is high, from sg13g2_dlhq_1, before the gating terms.
     - phases bench driving the real switch block with the controls moving at the clock edges (row phase_glitches at the four corners and both supply crossings); adc_dc cycle table (residues r1 to r11 against the ideal stage, figures stage_error_mv and decision_errors)
   * - R10
     - serious
     - adc_dc stopped with 'timestep too small' at clock edges (tt at 20 us with reltol 1e-3, 3.667 us without any XSPICE device) and in the fast_cold supply ramp, where all 22 shifter latches resolved together.
     - reltol 1e-4 (the configuration's own) kept. Every shifter is held open by a shared DVDD monitor (level_shifter_hold) while DVDD is low. The bench's 100 nF pin capacitors carry a 20 mOhm series resistance. The maximum step is 5 ns: with 20 ns the runs stopped at clock edges (tt at 4.833 us without the series resistance, then tt at 19.83 us and slow_hot at 23.17 us in the calibration, fast_cold at 1.20 us in the ramp), and with 5 ns slow_hot and fast_cold ran to their end.
     - adc_dc at every corner and sample: all ran through in the clean-clone CI run except fast_cold, which stops at 23.33 us with trapezoidal integration (listed in signoff/pending). Its rerun with the stage nodes, phases and controls saved showed both calibration conversions within 1.0 mV of the ideal chain and the stop on the rising clock edge that starts the idle search, with no control moving. With the bench input ramped with the supplies (the operating point then converges directly), fast_cold converts (0.6 LSB in the clean-clone run at 4b079e9), and the third mismatch sample stops at 49.0 us instead (listed), so the stop moved and its cause is not found
   * - R11
     - serious
     - A third of adc_dc's time points fell in idle cycles, and about 780 of the 1,000 devices sat in the clock generator and the 22 level shifters.
     - RC gap delays instead of delay cells, 11-device shifters (570 devices in the switching logic with the 144 of the control latches, against 720) and 12 search evaluations. A profile of a 6 us window put 86 % of the CPU in device evaluation, 640 time points in a warm-up cycle (mostly within 7 ns of each clock edge) and 27 % of the points rejected, so the remaining lever is the integration method: trapezoidal integration (tried with abstol 1e-10 and vntol 1e-5) gave the same codes, radix and decisions as gear at tt in 52 instead of 72 minutes of CPU (machine shared). adc_dc keeps the default tolerances with it, because with the looser ones fast_cold stopped at 4.08 us. In the clean-clone CI run every corner and sample ran through in 60 to 68 minutes with eight runs on eight cores, except fast_cold, which stops at 23.33 us. That is still far over the 15-minute aim; the bench's minutes are 90, below the 50 % margin because CI itself stops at 120 minutes. A 20 ns maximum step with trapezoidal integration, to let the idle cycles coast, stopped at every corner tried (doc/failures.md), so CI time was bought back in the other benches instead: the trapezoidal rule in agree, phases and startup, fewer decks and devices in agree and the model's parameter decks, a long step through saturation's idle wait, and the configuration listing the longest benches first.
     - adc_dc run time per corner in the README
   * - R12
     - minor
     - No bench showed the stability of the VCM, VX and VMID buffers, which drive several pF of MIM and the switch load.
     - buffer_ac: loop gain of each buffer with its decoupling and switch load.
     - buffer_ac at every corner (row reference_buffer_phase_margin)
   * - R13
     - minor
     - The comparator bench printed its own 2.5 mV staircase step as the threshold error and had no mismatch run.
     - Trip points searched to 0.1 mV, phases written as pulse sources, and a mismatch row.
     - comparator (rows comparator_threshold and comparator_threshold_mismatch)
   * - R14
     - minor
     - The phases bench loaded each phase with 2u/4u gates while the switch block has 12u/24u ones, and settle took its final value 1 us later in the same run.
     - phases drives the switch block itself; settle takes its final value from a second run with the amplify phase held.
     - phases; settle
   * - R15
     - serious
     - Recomputed from the measured rates, one adc_dc run held 27 to 43 minutes at slow_hot with the machine shared, against a 15-minute budget.
     - Fewer devices and time points (R11); if a run still exceeds the budget, the bench's minutes follow the measurement with 50 % margin.
     - adc_dc run time per corner in the README; CI wall time
   * - R16
     - serious
     - The latches of R9 hold only if each control leaves the logic on the edge that opens its latch window. A falling-edge force would miss its window, and a rising-edge rst_b would erase r1.
     - doc/blocks.md lists the logic edge, latch window and gating phase of every control; the logic keeps them.
     - phases (glitches count a pulse in a cycle its control does not name); logic test of the control sequence
   * - R17
     - serious
     - The Cs P/N mismatch error with the 0.5 V DAC common mode is each array's own charge, which crossing array B does not cancel: 0.27 LSB at 3.6 V instead of 0.11 LSB.
     - The budget carries it, and each mismatch sample prints its offset.
     - adc_dc figure offset_lsb in every sample (dc_code_error_mismatch)
   * - R18
     - serious
     - With the parity and weight restarted at cycle 0, d12 (read then) would take weight 1 instead of x^11.
     - d12 is read in cycle 0 with the previous conversion's parity and weight.
     - logic test: two inputs with d12 = -1 each converted twice in a row give equal codes
   * - R19
     - minor
     - -0.2 and +0.3 V sit 50 mV from the thresholds, so with 80 mV of threshold error d1 = 0 might never be exercised.
     - No change: the threshold error is measured small, with mismatch samples.
     - comparator with samples
   * - R20
     - minor
     - The summing nodes sit at VX in every phase 1 and through the idle wait, above the span of the amplify phase.
     - The saturation bench also checks the phase-1 state and the first amplify phase after the idle wait.
     - saturation bench (row summing_node_saturation)
   * - R21
     - minor
     - In cycle 0's phase 2 no array is in feedback, so the OTA went to a rail every conversion. The warm-up cycles and the calibration tail had the same state.
     - The output short and the summing-node switches to VX are also closed by cin (phase 2 of a sampling cycle), and the logic makes every clocked cycle without an amplifying array a sampling cycle.
     - settle (runs cycle 0 before cycle 1); adc_dc cycle table
   * - R22
     - serious
     - adc_dc took the first conversion as samp_in's first rise after cal_done's, but both rise on the same edge, so the check found the next conversion, 2,021 ns late.
     - The search for samp_in's rise starts half a cycle before cal_done's edge.
     - adc_dc schedule check at every corner
   * - R23
     - minor
     - Array B is not reset in cycle 0, so it still holds the previous conversion's last residue while array A samples the input. On the extracted core at tt this moves the new first residue by about -1.07 mV per volt of the held residue, a term that neither the calibration nor the model carries.
     - The logic asserts rst_b in cycle 0 too, so array B is cleared in phase 1 of cycle 0 while array A's top plates are still held at VX. The model's parameter decks reset both arrays before each sample, as the converter now does.
     - adc_dc, whose conversions follow one another with unequal inputs: at tt the codes 77, 410, 665, 973 (0.6 LSB, 1.2 LSB before), at slow_hot 0.8 LSB (1.2 before) and at the third mismatch sample 0.6 LSB (0.8 before), in runs outside CI and again in the clean-clone CI run at dab4867; make test-logic checks the control sequence
   * - R24
     - serious
     - The whole-converter run stopped with 'timestep too small' in one of CI's eight runs and in half of the review's runs with the trapezoidal rule, each time at a corner of the clock source, and every solver lever moved the stop instead of removing it.
     - adc_dc integrates with gear at the configuration's tolerances and a 5 ns step, and solves with Sparse 1.3 instead of KLU. It prints its time points, its steps below 1e-13 s and the points of each stretch, and the points spent by gear were bought back in clock cycles: a radix search of 36 cycles instead of 144, 12 warm-up cycles instead of 16, and the over-range conversion at tt only.
     - adc_dc in CI. In the clean-clone run at d46761b (gear, KLU) three of eight runs stopped; in the run at 889529d (gear, Sparse) one did, the second mismatch sample at 21.42 us, which is listed in signoff/pending, but its slow_cold run did not finish in 90 minutes, so adc_dc stays on KLU. The stress set (make stress) on the KLU deck stopped in one of eight runs (tt, clock 17 ns early, at 1.35 us) and coded every other input within 0.78 LSB. doc/failures.md gives every setting with its runs, stops and collapses
   * - R31
     - minor
     - RST_N is called asynchronous, but its release reached the sequencer unsynchronised, the SDC timed it as a synchronous input, and the testbench released reset at one clock phase only.
     - RST_N clears every flop at once and its release passes two flops on the rising clock edge. The raw rst_n is a false path in flow/constraint.sdc, and the synchronised reset is timed as a normal path. The sequence and adc_dc's first conversion move two clock edges later.
     - make test-logic (release at 0.1, 0.5 and 0.9 of a period, asynchronous assertion); logic_bench, which releases reset at five phases of the clock with 0 failures in 34 checks; logic_reset with 0 unknown outputs; the flow with 0 route violations and hold slacks of 0.287 and 0.122 ns
   * - R35
     - minor
     - The VMID buffer sinks at most its 10 uA tail, and the d = 0 DAC step pushes about 0.8 pC into VMID, which left the summing-node common mode 69.1 mV apart between d = 0 and d = +/-1 at tt.
     - A two-stage VMID buffer in spice/bias.spice: a 20 uA PMOS input stage, a 160 um NMOS sink under a 30 uA PMOS pull-up, 0.6 pF Miller compensation with a 7.3 kohm zero resistor and 2.65 pF of decoupling. It adds about 41 uA.
     - mdac_cm at every corner (row dac_common_mode), 0.12 to 0.89 mV in signoff sim runs outside CI; buffer_ac for the new loop, 69.3 to 75.8 degrees; startup at tt and slow_hot, 0.83 and 1.17 us
   * - R36
     - minor
     - analog_power left out IBIAS (33 uW at tt), which adc_dc drew from the ideal supply node.
     - adc_dc draws IBIAS and its 10 Mohm shunt from the avdd node behind the pin's current meter.
     - adc_dc (row analog_power). The OTA gain at +/-1 V is not printed yet.
   * - R37
     - minor
     - .ci/run did not check for patch, netgen and git, which signoff and the tests call.
     - .ci/run installs patch and git when they are missing and requires netgen with the other tools of the machine image.
     - .ci/run
   * - R39
     - minor
     - settle's 70 ns reading follows its time step and covers array A only; array B's crossed phase read 0.478 mV in a 0.1 ns-step extracted stage run, slow_hot.
     - No figure is stated.
     - settle, array A only; signoff/pending
