Design review
=============

The plan of quasi-radix was reviewed before any circuit was designed, by working concrete cases through it at the worst corner and by recomputing its budgets. Each fault that could be shown is listed below with its severity, the fix that the plan or the design now carries, and the bench or test that covers it. A second reading of the plan added the cases B1 and B2.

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
     - mdac_cm bench (row dac_common_mode): summing-node common mode for d = -1, 0 and +1; its run does not complete yet and is listed in signoff/pending
   * - R4
     - serious
     - adc_dc runs eight times (four corners, four mismatch samples) on all eight cores. If one run takes 10 to 30 minutes the whole of CI waits behind it.
     - One adc_dc run at tt is timed and recorded, the bench gets its minutes with margin, no planted fault aims at it, and the analog is static during the reference wait and the radix search.
     - CI wall time and the adc_dc run time in the README; the run time is not yet known, because no adc_dc run has finished (listed in signoff/pending)
   * - R5
     - serious
     - At slow_hot every cap_cmim is 10 % larger, so 0.55 mS of OTA transconductance leaves 0.84 mV of settling error at 70 ns against 0.5 mV.
     - The OTA is sized for at least 0.65 mS a side at slow_hot, for 0.25 mV at 70 ns.
     - settle at slow_hot
   * - R6
     - minor
     - The summing-node common mode spans more than 0.45 to 1.0 V: about 0.17 to 0.31 V at fast_cold with the input common mode 0.2 V high, and 1.1 to 1.2 V at slow_cold with it 0.2 V low and d1 = 0.
     - The span is stated per corner, and the input pair, tail and fold devices are checked for saturation at both cases.
     - mdac_cm bench at fast_cold and slow_cold (not built yet, listed in signoff/pending)
   * - R7
     - minor
     - Each cycle adds Vos/beta (2.33 Vos) to the residue, so the crossed sum is 0.46 Vos. An offset budget at 1.3 sigma fails 4.4 % of four-sample sets.
     - Offset is budgeted at 2.5 sigma, which needs sigma(Vos) of at most 1.2 mV from the kit's mismatch data.
     - sigma(Vos) of 0.92 mV at tt from the kit's mismatch coefficients, written beside the OTA's devices in spice/ota.spice; dc_code_error_mismatch
   * - R8
     - minor
     - Split Cs halves for d = 0 cannot be drawn with 15 units. 7 against 8 gives a DAC error of 1/15 V.
     - No split halves. d = 0 uses VMID (R3).
     - mdac_cm residue at d = 0 (listed in signoff/pending with that run)
   * - B1
     - serious
     - The OTA inputs are never reset. After an over-range sample the OTA clips, its inputs end the conversion about 0.4 V apart and share that charge with array A in the next cycle 1, so the next code is off by about 40 LSB.
     - Both summing nodes are tied to VX in every phase 1, and so while the analog is idle.
     - adc_dc converts an over-range input directly before -0.85 V (row overrange_recovery); the run does not reach the conversions yet and is listed in signoff/pending
   * - B2
     - serious
     - The corners move AVDD and DVDD together, but the hardest case for the 1.2 V to 3.3 V level shifter is ss, -40 C, AVDD 3.6 V with DVDD 1.08 V. A shifter that sticks or skews its edges past the 2 ns non-overlap gap there fails inside the allowed supplies.
     - A phase bench drives the clock generator and every level shifter into transmission-gate loads at both supply crossings and checks switching and non-overlap at the switch gates.
     - phases bench at the corners and at both supply crossings (rows phase_gap and phase_stuck with their crossing variants)
