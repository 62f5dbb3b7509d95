# Logic verification

The sequencer, calibration and correction logic (rtl/adc_logic.sv) is checked by three runs besides its own test (tests/logic/tb_adc_logic.sv, `make test-logic`). A self-checking testbench runs it around the real-number stage model, a reset test runs it from an all-unknown start in Icarus, and the kit's OpenROAD flow places, routes and times it. Each run is a command bench of signoff/adc.toml (logic_bench, logic_reset and flow) with its rows at the tt corner alone, because no analog corner changes a digital simulation, and the flow times both Liberty corners itself. Each script prints its figures as `name = number` and exits non-zero when a build, a simulation, a tool or a report fails.

| Make target | Script | Figures |
|---|---|---|
| `make logic-bench` | scripts/logic_bench.tcl | failures |
| `make logic-reset` | scripts/logic_reset.tcl | unknown_outputs |
| `make flow` | scripts/flow.tcl | route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |

## Reset and schedule

RST_N clears every flop at once when it falls. Its release reaches the logic through a two-flop synchroniser on the rising clock edge (reset_sync, the first flop with its D input tied high, both cleared by rst_n), and every other flop is cleared by the synchroniser's output (rst_sync_n). The controls therefore stay idle for two rising edges after rst_n rises, and the schedule below counts rising edges from the release.

| Rising edges after the release | Mode | Analog |
|---|---|---|
| 0 and 1 | RESET, held by the synchroniser | idle |
| 2 to 13 | WARMUP, clocked part (WARM_CYCLES = 12) | clocked, sampling with the OTA outputs shorted |
| 14 to 97 | WARMUP, rest of the wait (WAIT_CYCLES = 96 from edge 2) | idle |
| 98 to 121 | CAL_LOW, CAL_HIGH | two conversions of VCM, d1 forced low, then high |
| 122 | CAL_TAIL | one clocked cycle 0 for d12 |
| 123 to 158 | SEARCH, 12 evaluations of 3 cycles | idle |
| 159 | CONVERT, cycle 0 of the first conversion | converting, cal_done high |

The 12 clocked warm-up cycles last 2 us at 6 MHz, the start-up row's limit for the OTA output common mode. With the clock of benches/adc_dc.sp (first rising edge at 2.5 us, edges counted from 0) and rst_n rising at 3.05 us, the first edge after the release is edge 4, so cal_done rises and the first conversion after calibration samples at edge 4 + 159 (29.67 us). An Icarus run with that clock and reset gave this edge, and the same run on the serial search without the synchroniser gave 4 + 265. In d_cosim (tests/logic/cosim_smoke.sp) run stays high for 12 cycles and cal_done rises 157 cycles after run first rises.

## Radix search

The search bisects x between RADIX_LOW and RADIX_HIGH (0.48 and 0.56 as 18-bit fractions) in 12 evaluations. An evaluation computes the sum of Dd(k) x^(k-1) in Horner form, starting from Dd12, in 11 multiply-add steps, and compares it with 2. Four multiply-adds are chained in one clock cycle (STAGES = 4), so an evaluation takes 3 cycles (4, 4 and 3 steps) and the search 36 cycles. The bounds are updated at the end of the third cycle straight from the last step. Every step truncates its product to 18 fraction bits as the serial search with one multiplier did, so the radix and the bounds are the same bit for bit. The first stage is shared with the weight update of the conversions.

tests/logic/tb_adc_logic.sv writes 600 Dd records into the difference registers as the search starts and compares the final bounds and x with a behavioural copy of the serial search (12 cycles an evaluation). Half of the records draw every Dd uniformly from -2 to +2, and the other half come from the ideal chain at stage gains from 1.85 to 2.02 and comparator offsets up to 80 mV either way. All 600 agree, 295 of them with a bound left at its limit, and every search takes 36 cycles. The same comparison on the serial RTL also agreed on all 600, which checks the behavioural copy. The test also checks that every control goes idle 1 ns after rst_n falls in a conversion, that run rises at the third rising edge after the release, and the control sequence above with the release at 0.1, 0.5 and 0.9 of a period after a rising edge (38 checks, `make test-logic`).

## Testbench around the model

tests/logic/tb_logic_bench.sv connects adc_logic to analog_model (model/analog_model.sv) and runs them in Icarus at 6 MHz. The model reads tests/cases/logic_bench/params.txt, a stage that is off its drawn values but has no noise, so that every check has exactly one answer.

| Parameter | Value | Drawn |
|---|---|---|
| ratio_a_p, ratio_a_n | 0.9395, 0.9390 | 0.9375 |
| ratio_b_p, ratio_b_n | 0.9385, 0.9380 | 0.9375 |
| parasitic_a, parasitic_b | 0.06 | |
| ota_gain | 4000 | |
| settle_error | 2.5e-4 at 79 ns | |
| threshold_hi, threshold_lo | +0.27 V, -0.23 V | +/-0.25 V |
| offset | 0.5 mV | |

The testbench pairs every sampled input with the code that comes out for it and with its d12, which the comparators give in the next conversion's cycle 0. A code is right when it lies within 2 LSB of vin/LSB + 512, clipped to 0 and 1023.

| Check | Passes when |
|---|---|
| calibration | cal_done rises after exactly two forced conversions, one with force_hi, 160 rising edges after rst_n is released |
| radix | x lies within 3e-4 of the span between 1/G of array A and of array B, with G computed from the model's parameters as the model applies them (ratios, parasitic, OTA gain, settling) |
| DC inputs | -0.85, -0.2, +0.3 and +0.9 V code right |
| over-range | +1.05 V codes 1023, and -0.85 V sampled in the very next conversion codes right |
| back to back | one input sampled in two conversions in a row, with d12 not 0 in both, gives equal codes and both are right (the first of six candidate inputs with d12 not 0 is used) |
| reset in a conversion | rst_n falls 5 cycles into a conversion: every control goes idle and cal_done falls at once, then calibration, radix and the next two codes pass as above |
| reset in the search | rst_n falls 30 cycles after the second forced conversion, with run low and cal_done low: the same checks |
| reset in the wait | rst_n falls 40 cycles after a release, with run low and no forced conversion yet: calibration, radix and one code |
| reset in the calibration | rst_n falls 4 cycles after the second forced conversion, with run high: calibration, radix and one code |
| stray codes | no valid without a sampled input |

rst_n is released at a different phase for each calibration: 0.5 of a period after a rising edge at power-up, then 0.1 after the reset in a conversion, 0.3 in the search, 0.7 in the wait and 0.9 in the calibration.

The 2 LSB tests catch a wrong weight on any decision, d12 included (a d12 weighted 1 - x instead of x^11 (1 - x) moves codes by up to 248 LSB). A wrong sign on d12 alone moves a code by at most 0.34 LSB at x = 0.516, which no check here can see.

The script prints every failed check and `failures = N`. It fails when the count disagrees with the FAIL and PASS lines, when no check ran, or when the model stops on its parameter file. tests/logic_bench.test runs the logic, the planted fault below, a missing and a garbled parameter file, and the parser on known text.

### Planted fault

tests/faults/parity_after_array_a.patch toggles the decision parity after the odd decisions instead of the even ones, so the code sum and the calibration record weigh the decisions with p = + - - + + ... The radix search then ends at its upper bound (x = 0.55999), every code is wrong, and logic_bench reports 18 failures. The two back-to-back codes still agree with each other (573 against an ideal 575.2) but fail their 2 LSB test. tests/logic_bench.test applies the patch to a copy in every CI run and requires these failures; it is not a [[fault]] of signoff/adc.toml, because signoff shares the cores among the faults and a third entry slowed the circuit fault's agree runs past CI's time limit.

## Reset test

tests/logic/tb_logic_reset.sv starts with every register and input unknown, holds rst_n low for 4 cycles, and then feeds the decisions from a fixed pseudo-random sequence for 400 cycles, through the wait, the calibration, the search and the first conversions. Each of the 49 output bits is read at every clock edge before the registers update and again 1 ns after, and a bit counts once if it was ever x or z. The script prints the names of the unknown bits and `unknown_outputs = N`. tests/logic_reset.test runs it on fixtures of the same ports in tests/cases/logic_reset/, where one register without reset (cal_done) counts 1 and a bus without reset (code_uncal) counts 10, and on a source that does not compile, which must fail.

## OpenROAD flow

scripts/flow.tcl empties build/flow, runs the flow (/opt/orfs/flow, platform ihp-sg13g2, `make finish`) on rtl/adc_logic.sv with flow/config.mk and flow/constraint.sdc on two cores, and reads its results. Yosys reads the source through read_slang.

| Setting | Value |
|---|---|
| corners repaired | CORNERS = slow fast, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| derate | 5 % (set_timing_derate -early 0.95, -late 1.05) |
| clock | 166.667 ns on clk |
| hold margin | HOLD_SLACK_MARGIN = 0.1 ns |
| synthesis | SYNTH_OPERATIONS_ARGS = -booth, ABC_AREA = 1 |
| floorplan | CORE_UTILIZATION = 40, PLACE_DENSITY = 0.6 |
| clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), layer adjustment 0.3 (flow/fastroute.tcl) |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

The flow's default parallel-prefix adders kept ABC busy for more than 6 minutes on the radix multiplier (24 by 19 bits), so the multiplier is Booth-coded with ripple adders. Synthesis then gives 12,569 cells (237 flip-flops, 135,909 um2), most of them in the four multipliers of the search.

### Constraints

The logic uses both clock edges. The phase-2 controls and the state leave on the rising edge, and rst_a, rst_b and the decision registers change on the falling edge. With one clock, OpenSTA times every path between the two edges against half the period (the falling-edge registers are clocked by clk'), so no exception is written. Each port gets 20 % of the period as external delay (33.3 ns) against the edge at which its far end captures it.

| Ports | Direction | Captured at |
|---|---|---|
| hi, lo | input | launched at the rising edge, taken at the falling edge |
| run, samp_in, cal, amp_a, amp_b, force_d1, force_hi | output | falling edge, where the clock generator's phase-1 latches close |
| rst_a, rst_b | output | rising edge, where the phase-2 latches close |
| valid, cal_done, code, code_uncal, radix | output | rising edge |

rst_n is asynchronous and reaches only the two synchroniser flops, so every path from it is false. The synchronised reset leaves a rising-edge flop and is timed as usual, which includes the recovery and removal checks of every other flop (half a period for the falling-edge flops). The worst setup path at both corners is the output rst_b, a half-cycle path from the falling edge. The search's chain, from radix_high through the midpoint adder and the four multiply-adds to horner, arrives 36.7 ns after the rising edge at the slow corner with the extracted parasitics, a slack of 130.2 ns against the full period.

### Timing and routing figures

After the flow the script times the routed netlist (6_final.v) with the parasitics that OpenRCX extracted from the routed layout (6_final.spef) and flow/constraint.sdc in OpenSTA, once with the slow Liberty alone and once with the fast Liberty alone. It reads the worst setup and hold slack from each run, and counts the detailed router's violations from its report (5_route_drc.rpt), which must agree with the last count in the router's log. A missing report or netlist, an unreadable or infinite slack, an error line in a timing run, or a report that disagrees with the log is a failure. tests/flow.test holds the parsers to known reports.

## Results

The logic figures come from the RTL around the real-number model. The flow figures come from the routed layout with its extracted parasitics.

| Figure | Value | Run |
|---|---|---|
| logic_bench.failures | 0 of 34 checks | `make logic-bench` |
| calibrated radix x | 0.515999 (1/G: array A 0.516050, array B 0.516316) | same run |
| codes at -0.85, -0.2, +0.3, +0.9 V | 77, 410, 666, 973 (ideal 76.8, 409.6, 665.6, 972.8) | same run |
| +1.05 V, then -0.85 V | 1023, then 77 | same run |
| back to back at +0.1234 V | 575 and 575, d12 = -1 in both | same run |
| logic_bench.failures with the planted fault | 18 | `tclsh scripts/logic_bench.tcl COPY/rtl/adc_logic.sv tests/cases/logic_bench/params.txt` on a copy with the patch applied |
| logic_reset.unknown_outputs | 0 of 49 bits, 799 edges | `make logic-reset` |
| flow.route_violations | 0 | `tclsh scripts/flow.tcl` (`make flow`) |
| flow.setup_slack_slow_ns | 48.990 ns | same run |
| flow.hold_slack_slow_ns | 0.287 ns | same run |
| flow.setup_slack_fast_ns | 49.541 ns | same run |
| flow.hold_slack_fast_ns | 0.122 ns | same run |

The flow took 1,016 s on two cores (30 minutes of CPU), 777 s of it in detailed routing, which converged from 3,755 violations through 1,930, 1,792 and 88 to none in five iterations. Global routing left no overflow, with Metal2 and Metal3 at 32 % and 27 % of their capacity, and the core area is 336,733 um2 at 40 % utilization. The hold slack at the slow corner is set by the synchroniser's second flop. The logic bench and the reset test take about 2 s each.
