# Design failures

Each failure met while building the converter, with its cause and the fix now in the design.

## Analog core and bias

| Failure | Cause | Fix |
|---|---|---|
| Fold nodes at 0.19 V | the vbnc diode was sized by W/L alone | cascode replica on a 48 kohm rppd, 0.43 to 0.54 V at every corner |
| vcm sagged to 1.31 V in the start-up run | the array reset charge (about 1 pC a cycle) loads a bare rppd divider | vcm, vx and vmid are buffered, each with 4 to 8 pF of cap_cmim |
| Operating point failed in static-phase benches | cmctl and the summing nodes carry charge only | benches set them at DC through 1 GH inductors, or start from a supply ramp |
| Start-up took 2.17 us at slow_hot | refresh to sense capacitor ratio of 1:2 converged slowly | refresh capacitor 1.5 times the sense capacitor, 1.17 us |
| No starting point at -40 C from zero supply | the HV models find no solution at zero bias at -40 C | start-up ramps AVDD from 0.2 V |
| Feedback factor 0.38 instead of 0.43 | OTA gate capacitance (0.28 pF) and switch parasitics on the summing nodes | OTA tail raised to 320 uA to keep the loop bandwidth at slow_hot |
| Two ports of a subcircuit could not be shorted (ibias to vbn) | a subcircuit cannot join two of its ports | a 300 ohm rppd ties them |
| Noise run aborted | the input source had no AC value | AC value added, temperature taken through a B-source |
| The two-stage VMID buffer left a 2.73 mV summing-node common-mode spread at slow_hot (mdac_cm, signoff sim), against 0.17 to 0.32 mV at the other corners | with a 10 uA input tail and no zero resistor VMID undershot after the d = 0 step and recovered only as fast as the first stage's gm over the 0.6 pF Miller capacitor, which is slowest at 125 C | 20 uA tail, a wider NMOS mirror and 7.3 kohm of rppd in series with the Miller capacitor: 0.12, 0.89, 0.19 and 0.28 mV at tt, slow_hot, slow_cold and fast_cold, 69.3 to 75.8 degrees of loop phase margin |

## Core layout

| Failure | Cause | Fix |
|---|---|---|
| pSD.i and pSD.j at a gate end without a contact | the generator's ring spacing assumes gate contacts at both ends | gate contacts at both ends with the default ring |
| TGO.f, thick-oxide strips 0.84 um wide | a ring moved away from its device leaves the ring's own thick-oxide frame standing apart | the default ring |
| M2.b in generated devices | with the generator's own Metal2, the gate strip sits 0.105 um from the source and drain strips | generator vias off, own Via1 and Metal2 bars |
| M2.c1, V1.c and V1.c1 at Via1 | a 0.26 by 0.2 um Via1 leaves under 0.05 um of end cover | Via1 of 0.3 um with stubs running 0.15 um past each via |
| M1.b at the gate vias | the generator's gate pad is only 0.16 um high, and the via sat off its centre | a 0.3 by 0.21 um via centred on the poly contact |
| M3.d and M4.d at the capacitor via stacks | pads only as large as the vias | 0.5 um pads |
| M2.b between left and right bars on a shared trunk | bars 0.5 um apart at 0.3 um width, plus 0.4 um landing pads | 0.6 um offset between the sides, no landing pads |
| LVS refused the schematic | the estimated wire loads are ideal elements | wire loads dropped from core, ota, cmfb and mdac_caps once drawn; the benches of the separate cells carry the extracted loads |
| ota_ac could not judge the drawn core | it instantiates no listed cell, and cmctl floats at DC inside the drawn core | benches/core_ac.sp, with cmctl a port of core |
| Each cycle's residue about +35 mV off the ideal stage and an offset of -3.45 LSB at fast_cold (adc_dc with the extracted core) | the array's columns were repeated by shifting rather than mirrored with P and N swapped, and the buses were stacked at_p, at_n, bt_p, bt_n without shields, so at_n ran beside bt_p (23.8 fF against 1.2 fF on the mirrored pair) and a top plate holding its sample took about 12 fC on one side when the other array's top plates were reset | array mirrored with P and N swapped, one P and N pair a bus row between avss shields, A's top buses above the array and B's below, buses of equal length, avss fences between columns of A and B: every coupling matched within 0.2 % |
| A broken layout script still built | Magic exits 0 after a Tcl error | `make layout` checks the log and the GDS |

## Stage benches

| Failure | Cause | Fix |
|---|---|---|
| Buffer loops could not be probed | the inverting input was tied to out inside bias_buffer | fb port, and one subcircuit a buffer with its decoupling; a Middlebrook probe in buffer_ac |
| mdac_cm and settle stopped with 'timestep too small' at the second warm-up falling edge (reported node ibias, vrefp or clk) | the warm-up clock was a periodic pulse source delayed by microseconds; the stop stayed with plain resistors in place of rppd and with the sparse solver | warm-up clock written out as a pwl of 8 cycles; a short deck that stopped at 3.583 us then ran to 7 us. Not a full cure: saturation at fast_cold with d = 0 on the schematic core still stopped at 7.75 us (node vrefp), and each of the extracted core, a 5 ns maximum step, rshunt = 1e12 or the replica bench alone ran past that edge, so the stop is a fragile numerical event at that edge; the saturation bench as committed runs all three cases at both corners |
| saturation at fast_cold stopped at 0.285 us in the supply ramp | with AVDD and DVDD ramping together, all 22 level shifters resolve at once when level_shifter_hold releases (AVDD 2.05 V, DVDD 0.75 V) | the stage benches bring DVDD up first; the power-up order itself is the whole-converter run's case |
| Settling's final value came from the same run, 1 us later, while the reference still crept | reference pin still charging | second run with the amplify phase held 1.5 us; cycle 0 at 40 us; the post step fails if the two runs differ by more than 0.01 mV at 70 ns |
| Comparator figure showed the 2.5 mV staircase step | ramp resolution | bisection over +/-80 mV in 11 halvings (0.08 mV), pulse-source phases |
| d = 0 summing-node common mode 62 mV above d = +/-1 (tt) | the d = 0 DAC step draws about 0.8 pC from VMID; its 3.9 pF decoupling jumps 179 mV and 99 mV is still there at 70 ns, and VMID starts each amplify phase 71 mV high | open after three attempts at tt: a buffer four times larger still leaves 49 mV and its mirror leaves saturation, and that buffer with four times the decoupling (102 um square of cap_cmim) leaves 32.0 mV, with VMID at 0.575 V 70 ns into amplify. A fourth design, a two-stage buffer with a 160 um NMOS sink under a 30 uA PMOS pull-up, Miller compensation and 2.65 pF of decoupling, read 0.52, 0.68, 0.28 and 0.30 mV at tt, slow_hot, slow_cold and fast_cold (mdac_cm with signoff sim) with 66.5 to 70.7 degrees of loop phase margin. It is kept on the branch vmid-buffer, because with it adc_dc stopped with 'timestep too small' at tt at 7.58 us (a falling clock edge of the warm-up, trouble at the input source's branch) in the first mismatch sample at 1.91 us (the supply ramp), in the second at 21.08 us and at fast_cold at 53.42 us, after the over-range code 1023 and the next code 77 (slow_hot and samples 3 and 4 were stopped unfinished) |

## Crossings

| Failure | Cause | Fix |
|---|---|---|
| phases failed at every crossing with 'unknown subckt level_shifter_hold' | the crossings configuration still had the cell list from before level_shifter_hold got its own cell | library list kept equal to that of signoff/adc.toml |
| `make crossings` stopped in the logic build with 'mv: cannot stat build/logic/cosim/.so' | a second `make logic` ran at the same moment, and both recipes empty and build in build/logic/cosim | rerun once the other build had finished; open: the logic recipe could build in a folder of its own |
| The passives crossing was first judged at -40 C for the clock generator | assumed from slow_cold being narrower than slow_hot | both temperatures run; 125 C is narrower (2.39 against 2.69 ns) |

## Switching

| Failure | Cause | Fix |
|---|---|---|
| Level shifter took 5.7 ns at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V | the hv NMOS gives only about 35 uA/um at a 1.08 V gate against a 0.6/0.6 PMOS | 4 um pull-downs and 0.4/1 um pull-ups |
| Non-overlap gap narrowed through the shifter | out and outb came from opposite latch nodes, so turn-on was fast and turn-off slow | both outputs from one latch node, so every turn-off is the fast edge |
| No operating point for the clock generator at slow_cold | gmin and source stepping both fail | its benches use rshunt = 1e12 |
| Comparator tripped at 297.5 mV instead of 250 mV | the latch fired two fast inverters after ph1, before the bottom plates had settled | three-stage long-channel clock delay, 247.5 mV |
| Top-plate lead of 1.02 ns at fast_cold against 1 ns | too short a lead chain | two more delay cells, 1.10 ns |
| 23 pulses out of place and a 0.06 ns gap at slow_hot, with a_sum, a_fb, a_dn and b_res closed for about 1 ns at the tail of cycle 0's phase 2 | the logic moves the phase-2 controls at the rising edge, while ph2 stays high for a lead delay, and the gates took them straight | phase-2 controls latched while ph1 is high, rst_a and rst_b while ph2 is high: no glitch at any corner or crossing |
| Every shifter output high while AVDD passed 0.95 to 1.23 V with DVDD at 0 (fast_cold ramp) | the monitor's 1 uA pull-up could not lift its sense node that early, and the outb inverter's PMOS gate carried each latch's y node up with AVDD | cap_cmim from avdd to the sense node, every output at most 0.25 V until release |
| Clock generator and shifters held 720 transistors | gaps built from 16 delay cells, 16-transistor shifters | rppd into cap_cmim delays, 11-transistor shifters with one shared DVDD monitor: 570 with the 144 of the control latches |
| phases run failed with 'unknown subckt level_shifter_hold' | signoff copies a listed cell's own subcircuit, not another subcircuit of its file | level_shifter_hold in a file and cell of its own |

## Logic

| Failure | Cause | Fix |
|---|---|---|
| Output bits 31 and above read wrongly in ngspice | the vlnggen shim tests bits with (1 << i) | outputs split into two ports under 32 bits, one SPICE output vector |
| Port order changed between builds | Verilator reorders ports by width | same-width outputs, and `make logic` checks the generated port order |
| Library built as .so without a name | vlnggen names the library after a .v source only | the Makefile renames it |
| "mismatched output counts" from d_cosim | a second bracket on the instance is an inout port | every output in one bracket |
| $ROOT left literal | signoff substitutes $ROOT in decks and their includes, not in listed cells | the d_cosim model line sits in spice/adc_logic.spice, which is included, never listed |
| Radix search ran to its upper bound | the calibration record was keyed on the mode saved at the end of the conversion, so d2 to d11 were never stored | current mode for k up to 11, saved mode for d12 |
| force is a SystemVerilog keyword | | RTL port force_d1, SPICE node force |
| ABC ran for over 6 minutes on the radix multiplier in the flow | the flow's default adders for a 24 by 19 multiplier | SYNTH_OPERATIONS_ARGS = -booth and ABC_AREA = 1 |
| The radix search held the analog idle for 144 cycles, 12,741 of adc_dc's time points at tt | one shared multiplier, one Horner step a cycle | four multiply-adds chained in one cycle, 3 cycles an evaluation and 36 in all, bit-exact with the serial search on 600 records (make test-logic). A chain of five was tried first and its flow was stopped at 60 % of detailed routing with 801 violations, so it was never shown to route; the chain of four routed with 0 violations (3,755, 1,930, 1,792, 88, 0 over five iterations) and 48.99 ns of setup slack at the slow corner, at 12,569 cells against 4,515 |

## Simulation

| Failure | Cause | Fix |
|---|---|---|
| adc_dc ran at 0.2 ns steps over 72 us | the transient's maximum step defaults to its print step | print step 1 ns, maximum step 5 ns; edges are still resolved by breakpoints |
| adc_dc took 55 ms a time point | about 960 PSP transistors solved with the default sparse solver | KLU for the transient runs (not for .noise) |
| settle_us read 20.5 us | round() does not exist in ngspice control code | floor(x + 0.5) |
| settle read 59 mV of settling error and a 1.19 V residue for a 1 V one | the stage ran before the reference pin had charged (25 ohm into 100 nF), so the DAC step was 0.79 V and still rising | the stage benches hold the clock high for 22 us while the reference settles, 0.168 mV at slow_hot |
| adc_dc stops with 'timestep too small': tt at 20.0 us (calibration), fast_cold at 1.12 us (supply ramp), the four mismatch samples between 3.3 and 4.0 us | reltol 1e-3 in the deck, every shifter latch resolving at once in the supply ramp, and 20 ns steps landing on clock edges | reltol 1e-4 of the configuration, a DVDD monitor that holds the shifters open, 20 mOhm in series with the pin capacitors and a 5 ns maximum step (R10). One mismatch sample still stopped at 51.75 us in the clean-clone CI run |
| adc_dc at slow_hot and slow_cold converts compressed: +0.9 V codes as 858 and 865, +1.05 V as 919 and 923, the radix search ends at its upper bound 0.56 | the logic moved the phase-2 controls at the rising edge, inside the tail of cycle 0's phase 2, so the DAC and feedback switches closed while array A still sampled (R9) | controls latched in the clock generator; slow_hot codes within 1.2 LSB since |
| The first planted fault (array A's feedback switches at 1.2u instead of 12u) did not move the settling error: 0.001 mV at slow_hot against 0.168 mV without it | with the slower loop the residue happened to sit closer to its final value at 70 ns; sign-off flagged it only as a figure that looks printed in the wrong unit | replaced by a fault that moves its row for real: the vbnc replica resistor at 9.4u instead of 94u, which drops the OTA gain to about 31 dB at every corner (ota_ac) |
| adc_dc post step found no radix record | ngspice lists node values at the operating point, and the nodes radix and supply clashed with the record names | records start with result_ |
| rshunt with KLU stopped the transient silently at 1.27 us | the combination, seen once in adc_dc | rshunt is used only in the benches that run without KLU |
| ngspice meas find rejected v(a,b) | meas takes a single vector | the difference is made with let first |
| The 8-cycle phases run took 330 s | the maximum step defaulted to the 0.1 ns print step (14,310 points) | maximum step 2 ns: 3,620 points, 144 s, gap within 1 ps |
| A meas in a loop printed every sample as a figure | meas echoes its result | interpolation onto a fixed grid, and raw records parsed by scripts/measure.tcl |
| adc_dc at fast_cold stops with 'timestep too small' at 23.33 us, in the calibration (clean-clone CI run at ed719f5) | not found; the stop moves with the integration method and tolerances, so it is numerical rather than a circuit fault | open, three runs recorded: gear ran through before the core's couplings were matched (4.6 LSB, 81 minutes), trapezoidal with abstol 1e-10 and vntol 1e-5 stopped at 4.08 us, trapezoidal with the default tolerances at 23.33 us. Listed in signoff/pending |
| One adc_dc run took 72 minutes of CPU at tt | 86 % of it is device evaluation of about 1,030 PSP transistors (matrix load 478 s of 557 s in a 6 us window), a warm-up cycle takes about 640 time points, mostly within 7 ns of each clock edge, and 27 % of the time points are rejected by the truncation-error test | trapezoidal integration with abstol 1e-10 and vntol 1e-5 in adc_dc: 52 minutes at tt with the same codes, radix and decisions (R11). Tried on the 6 us window, in transient iterations against 58,281: abstol and vntol 43,686, trtol 10 53,469, trap 35,034, trap with abstol 33,368, itl4 = 25 no change |
| adc_dc with a 20 ns maximum step, so that the idle cycles coast (R11), stopped with 'timestep too small' at tt (19.83 us), slow_cold (1.54 us), the first mismatch sample (4.0 us) and fast_cold (0.71 us) | the trapezoidal rule needs the short step. The tt and sample stops fall on rising clock edges and the others in the supply ramp, and ngspice records no trouble node. A rerun of the sample with every node saved passed 4.0 us, so the stop moves with the smallest change to the run | the 5 ns maximum step stays. In a 0.72 us run of the fast_cold ramp, 10 ns and gear passed and 40 ns stopped at 0.90 us. A 200 ohm, 0.5 pF clock source instead of 50 ohm moved the sample's stop to 3.67 us, so the pin's time constant is not the cause |
| The fast_cold stop of adc_dc at 23.33 us, traced with the stage nodes, phases and controls saved | both calibration conversions ran with every residue within 1.0 mV of the ideal chain for the decisions taken, and the stop falls on the rising clock edge that ends the calibration tail and starts the idle search, with the clock input at 0.52 V, every phase settled and no control moving | open. Nothing in the stage or the sequence is wrong up to the stop, so the row stays pending with this trace |
| adc_dc stopped at fast_cold at 20.67 us with trapezoidal integration (CI run at dab4867), and every solver variant moved the stop | each stop falls at the midpoint of a rising clock edge; the operating point also failed, because the input pins were driven at full common mode while the supplies were still at zero, which forward-biased the input switches' junctions and left the transient fallback to find the start | the input now ramps with the supplies, and the operating point converges directly at every run but slow_cold. With it the fast_cold run ran through (codes 77, 410, 665 and 973, 0.6 LSB, signoff sim, outside CI), but the ramp only moved the stop, which the CI run then met in the third mismatch sample (row below). The cause of the stops is still open. Tried on the earlier deck at fast_cold: damped trapezoidal integration (xmu 0.45) stopped at 4.42 us and xmu 0.49 at 48.17 us, 2 ns clock edges at 3.67 us, gmin 1e-11 at 54.08 us, abstol 1e-11 ran through with the same codes, and the run without the readout's B-sources stopped at 20.67 us as before. With a 20 ns maximum step, xmu 0.45 stopped at tt at 20.0 us, slow_cold 19.83 us and fast_cold 1.20 us, and at tt without the B-sources at 19.83 us. xmu 0.45 at tt with 5 ns gave the same codes and radix as CI |
| In the clean-clone run at 4b079e9, with the input ramped, every corner converted (fast_cold 0.6 LSB) but the third mismatch sample stopped with 'timestep too small' at 49.0 us, in the first conversion after calibration | the same numerical stop as before, on another run: the third sample had coded within 0.6 LSB before the input ramp | open. dc_code_error_mismatch is listed in signoff/pending with samples 1, 2 and 4 (0.4, 0.4 and 0.8 LSB) |
| comparator printed power_uw 370 uW with gear and 395 uW with the trapezoidal rule at tt, with the same trip points | the mean of i(vavdd) was taken over the time points, which crowd at the edges, not over time | a time-weighted average (meas avg): 26.3 uW at tt; no row reads power_uw |
| startup counts its 1.33 us at slow_hot from the end of the supply and bias ramp, while the reference pin is still charging (25 ohm into 100 nF, within 1 mV of 1 V only 16.8 us after the ramp) | the output common mode follows the reference and creeps about 5 mV after the count ends (1.2904 V at cycle 15, 1.2954 V at cycle 123) | open: the creep takes half of the 10 mV band, and the count starts where the row puts it, at the supplies and bias |
| settle read 0.031 mV at slow_hot with the configuration's reltol 1e-4, and 0.346 mV when time points were added every 10 ns through the amplify phase | an error of a few parts in 1e4 of a 1 V step is what reltol 1e-4 lets the integration drift, so the figure followed the time grid | settle runs with reltol 1e-5: the held run then reads 0.294 mV (v70 0.999229 V against 0.999523 V), 11.6 minutes for that run alone. A held run at reltol 3e-6 read 0.333 mV (0.999192 V against 0.999525 V), so the figure at 1e-5 is still about 0.04 mV low; both are inside the 0.5 mV limit |
| adc_dc with gear stopped with 'timestep too small' at fast_cold at 23.08 us (signoff sim outside CI, with the serial-search logic, the single-stage VMID buffer and the over-range conversion left out), after 35,639 time points and no step below 1e-13 s | a rerun with the stage nodes, phases and controls saved stopped at the same instant. Both calibration conversions ran within 1.4 mV of the ideal chain for the decisions taken, with no wrong decision, and the stop falls 0.3 ns into the falling clock edge that starts cycle 11's amplify phase of the second calibration conversion, with the clock pin at 0.92 V, above the logic's threshold, and no control moving. ngspice names no node ('cause unrecorded'), so the step was cut by the truncation-error test and not by a failed Newton iteration | gear is not free of stops either: the review's eleven gear runs ran through, this one did not. The run counts are in the table below |
| adc_dc with gear and Sparse 1.3 stopped in the second mismatch sample at 21.42 us (clean-clone run at 889529d), after 23,247 time points | a rerun with the stage nodes, phases and controls saved stopped at the same instant: the end of a falling clock edge (the clock source's corner) in cycle 11 of the first calibration conversion, after several points accepted at that same instant, with every control and phase settled. ngspice names the branch of the logic's output bridge for run, which was not moving. With KLU the same sample had stopped at 33.58 us on the input source's branch | open. The row dc_code_error_mismatch is listed in signoff/pending with this run |
| The stress rows failed before any run with 'the deck of bench adc_dc never uses {input_offset}' | signoff's scan of a deck for the row's parameters reads only the first word after the '=' of a .param line, and input_offset stood at the end of each level's expression | input_offset is written first in each expression, which gives the same values |

## Solver settings of adc_dc

Each setting tried on the whole-converter run, with its runs, stops and collapses (steps below 1e-13 s, counted from the run's own time vector). The first six lines are the runs made for the review of the build before this one, with the earlier logic (16 warm-up cycles, a search of 144 cycles) and the over-range conversion in every run.

| Method, solver, settings | Runs | Stopped | Collapses a run | Time points at tt |
|---|---|---|---|---|
| trapezoidal, KLU, reltol 1e-4, 5 ns | 8 at tt, slow_cold, fast_cold | 2 (tt at 31.4 and 52.8 us) | 0 to 6 | 65,384 |
| trapezoidal, KLU, clock and reset through 1 kohm into 50 fF, or a sine clock through a standard-cell buffer | 5 at tt | 3 | 0 to 2 | |
| trapezoidal, KLU, reltol 1e-3 | 2 | 2 | | |
| gear, KLU, reltol 1e-4, 5 ns | 11 at tt, slow_hot, fast_cold and three mismatch samples | 0 | 0 to 2 | 88,950 |
| gear, KLU, reltol 1e-3 | 2 | 2 (tt 48.2 us, fast_cold 1.21 us) | | |
| gear, KLU, 20 ns maximum step | 2 | 2 (tt 19.8 us, fast_cold 1.20 us) | | |
| gear, KLU, reltol 1e-4, 5 ns, deck of this build with the earlier logic | 2 (tt, fast_cold) | 1 (fast_cold at 23.08 us, row above) | 0 | 88,976 |
| gear, KLU, reltol 1e-4, 5 ns, this build (clean-clone run at d46761b) | 8 (CI's eight) | 3: fast_cold at 32.17 us, the second mismatch sample at 33.58 us (the input source's branch named), the fourth at 0.71 us in the supply ramp | 0 to 18 | 78,107 |
| gear, KLU, reltol 1e-4, 5 ns, this build, stress set (inputs moved by 1.5 or -2 mV, first clock edge by -17 or +20 ns) | 8 | 1: tt with the clock early at 1.35 us, in the supply ramp | 0 to 4 | 78,242 (clock late) |
| gear, Sparse 1.3, reltol 1e-4, 5 ns, this build (clean-clone run at 889529d) | 8 (CI's eight) | 1: the second mismatch sample at 21.42 us (row above); slow_cold had not finished after 90 minutes, against 37 with KLU | 0 to 16 | 77,993 |
| gear, Sparse 1.3, reltol 1e-4, 5 ns, on the stopped decks up to past their stop | 2 (fourth sample to 1 us, fast_cold of the earlier logic to 24 us) | 0 | | |
| trapezoidal, KLU, fourth sample's supply ramp to 1 us | 1 | 0 | | |
| gear, KLU, fourth sample's ramp with gmin 1e-11, or itl4 50 | 2 | 2 (both at 0.71 us) | | |
| gear, KLU, fourth sample's ramp without xtrtol 7 | 1 | 0 | | |

The stops with KLU collapsed the step from 5 ns to 6e-21 s at once, mostly with no node named, while the circuit was moving slowly (the fourth sample's comparator latches resolving in the supply ramp at 5e6 V/s). KLU has a relative pivot tolerance only, and the stopped decks ran past their stops with Sparse 1.3. On the first 8 us of the tt run Sparse took 459 s for 10,032 points against KLU's 405 s for 10,106, 13 % more time a point, but in CI its slow_cold run did not finish in 90 minutes and the second sample still stopped, so adc_dc stays on KLU.

## Model

| Failure | Cause | Fix |
|---|---|---|
| Model sine 18 dB below its SNDR | the simulator rounds the half clock period to 1 ps, so the clock ran 4 ppm off the frequency the sine was computed for | the period is rounded first and the sine frequency computed from it |
| Model parameter names split at every r | Icarus reads the literal "\r" as the letter r | white space named by its character codes |
| vvp crashed on every model run | Icarus fails on .size() of a string queue | a counter |
| Parameter lines read differently in Icarus and Verilator | $sscanf counts a missing trailing field differently, and an Icarus case on strings raised operand-width errors | lines split by hand, a number check and an if/else chain |
| Cs/Cf read 0.6 mV off in the agreement sweep at tt | the ratio was read from the top-plate current alone, which misses the couplings from the summing node to nets that follow the outputs (array B's plates, output wiring) | the ratio is measured from the whole summing node with every output-following net driven |
| Agreement errors of 8 mV at slow_hot | the operating point fails there, and the transient fallback left the 100 nF reference pin about 18 mV low, which takes microseconds to recover through 25 ohm | the stage decks start inside a reset phase, with 1 Gohm from cmctl to vcmbias and 10 nF on the pin |
| settle_error read 1.07e-3 at slow_hot | at 125 C the held residue droops about 2 mV/us through junction leakage | the final value is a line through the hold, taken back to the reading time (1.8e-5) |
| The model's settling term followed the solver tolerance: at slow_hot the step deck read settle_error 1.8e-5 at 6 MHz and 0.0099 at 12 MHz with reltol 1e-4, and 5.4e-5 and 0.0109 with reltol 1e-5. At tt the 12 MHz figure went from 0.0014 (earlier runs at 1e-4) to 0.00255, and the 6 MHz one stayed at 1.33e-5 | reltol 1e-4 lets the truncation error of the tail sit near the figure, as it did in the settle bench | the step deck runs with reltol 1e-5 (about 4 minutes instead of 2.3 on a shared machine). The model at slow_hot moved from 59.75 to 59.83 dB SNDR, and its 12 MHz ENOB stayed at 9.79 bits (signoff sim model, outside CI) |
