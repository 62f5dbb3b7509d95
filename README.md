# quasi-radix

quasi-radix is a 10-bit, 500 kS/s cyclic ADC for general-purpose microcontrollers on IHP SG13G2. One flip-around MDAC stage around one fully differential folded-cascode OTA resolves a sampled input in eleven residue cycles, with two capacitor arrays taking turns. The stage gain is drawn one unit short of two (Cs:Cf = 15:16, G = 31/16), and at power-up the converter measures its own radix with the input shorted, so it holds its accuracy from 2.7 to 3.6 V and from -40 to 125 C without trimming. Full scale is +/-1 V differential. The analog runs on sg13_hv devices, cap_cmim and rppd from AVDD, and the sequencer, calibration and correction logic runs on sg13g2_stdcell from a 1.2 V DVDD. The core (OTA, common-mode feedback and both capacitor arrays) is drawn in Magic and simulated extracted.

```
 INP, INN --[input TGs]--+
 VCM (calibration) ------+--> array A --+                    +--> comparator +VREF/4 --+
                                        +--> OTA and SC-CMFB +                         +--> level shift --> logic --> CODE[9:0]
 VREFP, VMID, AVSS --[DAC TGs]--> array B +       (core)     +--> comparator -VREF/4 --+                     |
                                                                                                          controls
 IBIAS --> cascode bias, VCM, VX, VMID          CLK --> clock generator (latched controls) --> level shifters --> TG drive (AVDD)
```

## Results

The figures below come from two clean-clone CI runs of 2026-12-22 (`bash .ci/run`, which runs `signoff run` on signoff/core.toml and signoff/adc.toml). The adc_dc rows come from the run at revision d46761b, whose adc_dc deck is the one committed (gear with KLU). Every other row comes from the run at 889529d, which differs from the committed design only in adc_dc's solver (Sparse 1.3, since set back to KLU). The corners are those of signoff/adc.limits.toml: tt (3.3 V, 27 C), slow_hot (ss, 2.7 V, 125 C), slow_cold (ss, 2.7 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The core (OTA, CMFB and both arrays) is the extracted layout wherever a bench instantiates it (adc_dc, settle, startup, saturation, mdac_cm, agree and the model's parameter decks). ota_ac and noise use the core's cells from their schematics with the extracted wire loads, and every other block is a schematic. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| DC code error after calibration | at most 2 LSB | 0.6 LSB (codes 77, 410, 665, 973) | 0.8 LSB (77, 410, 665, 972) | 0.6 LSB (77, 410, 665, 973) | stopped at 32.17 us ('timestep too small'); 0.6 LSB with Sparse 1.3 in the run at 889529d | adc_dc, extracted core |
| DC code error, mismatch samples at tt | at most 2 LSB | 0.4 and 0.6 LSB (samples 1 and 3); samples 2 and 4 stopped at 33.58 and 0.71 us | | | | adc_dc, extracted core |
| Offset (mean code error of the four inputs) | printed | 0.05 LSB | -0.2 LSB | 0.05 LSB | | adc_dc, extracted core |
| Calibrated radix x | printed | 0.516098 | 0.516487 | 0.516117 | | adc_dc, extracted core |
| Over-range input (+1.05 V), then -0.85 V | 1023, then within the DC limit | 1023, then 77 (samples 1 and 3 the same) | | | | adc_dc, extracted core |
| Analog power while converting, IBIAS included | at most 3 mW at tt | 2.48 mW | | | | adc_dc, extracted core |
| Residue settling error at 70 ns (1 V step) | at most 0.5 mV at slow_hot | | met at slow_hot; no figure is given, because the settle bench's reading follows the run's time step | | | settle, extracted core |
| OTA DC gain | at least 60 dB | 78.3 dB | 74.0 dB | 79.5 dB | 79.6 dB | ota_ac, schematic |
| Differential phase margin | at least 60 deg | 88.2 deg | 89.8 deg | 89.1 deg | 87.4 deg | ota_ac, schematic |
| Common-mode loop phase margin | at least 45 deg | 91.3 deg | 91.2 deg | 90.7 deg | 91.5 deg | ota_ac, schematic |
| Drawn core, differential phase margin | at least 60 deg | 89.0 deg | 90.7 deg | 89.9 deg | 88.1 deg | core_ac (signoff/core.toml), extracted |
| Reference buffers, smallest phase margin (the VMID buffer) | at least 45 deg | 70.6 deg | 69.3 deg | 75.8 deg | 70.2 deg | buffer_ac, schematic |
| Summing-node common mode, d = -1, 0, +1 | at most 5 mV | 0.12 mV | 0.89 mV | 0.19 mV | 0.28 mV | mdac_cm, extracted core |
| Input-referred noise (estimate from .noise) | at most 200 uVrms at slow_hot | | 158 uVrms | | | noise, schematic |
| OTA output common mode settled after start-up | at most 2 us | 0.83 us | 1.17 us | 0.83 us | 1.00 us | startup, extracted core |
| Comparator threshold error | at most 80 mV | 0.27 mV | 0.51 mV | 0.19 mV | 0.19 mV | comparator, schematic |
| Comparator threshold error, 8 mismatch samples | at most 80 mV | 4.7 to 13.1 mV | | | | comparator, schematic |
| OTA saturation margin at the summing-node extremes | at least 50 mV | | | 133.3 mV | 136.9 mV | saturation, extracted core |
| Phase gap, stuck phases and misplaced pulses | at least 1 ns, none, none | 2.39 ns, none | 3.14 ns, none | 3.55 ns, none (3.59 ns at AVDD 3.6 V, DVDD 1.08 V) | 1.80 ns, none (1.78 ns at 125 C, AVDD 2.7 V, DVDD 1.32 V) | phases, schematic |
| Model residue against the transistors' | at most 1 mV | 0.38 mV | 0.30 mV | 0.23 mV | 0.35 mV | agree, extracted core and model |
| SNDR, -1 dBFS near Nyquist | at least 56 dB | 60.4 dB; samples 60.4 to 60.7 dB | 60.0 dB | 60.4 dB | 60.4 dB | model, parameters from the extracted core |
| DNL | at most 0.6 LSB | 0.22 LSB; samples 0.19 to 0.30 LSB | 0.22 LSB | 0.19 LSB | 0.25 LSB | model |
| INL | at most 1 LSB | 0.28 LSB; samples 0.17 to 0.35 LSB | 0.29 LSB | 0.24 LSB | 0.26 LSB | model |
| SFDR (stretch) | at least 68 dB | 79.0 dB | 76.9 dB | 78.1 dB | 78.7 dB | model |
| ENOB at 1 MS/s (stretch) | at least 9 bits | 9.95 | 9.78 | 9.92 | 9.92 | model |

The logic's rows come from the run at 889529d: its testbench around the model found 0 failures in 34 checks with reset released at five phases of the clock, the reset test 0 unknown outputs, and the OpenROAD flow routed the logic (12,569 cells with the four chained multipliers of the radix search) with 0 violations at setup and hold slacks of 48.99 and 0.287 ns at the slow Liberty corner and 49.54 and 0.122 ns at the fast one (5 % derate). The two planted faults of signoff/core.toml and signoff/adc.toml were last run together in the run at 889529d, and tests/logic_bench.test applies the planted logic fault (the parity toggled after array A) in every CI run and requires logic_bench to fail. With the two-stage VMID buffer (design review R35) the summing-node common mode is within 0.9 mV at every corner, against 69.1 mV before, and analog power counts IBIAS and the buffer's extra 41 uA (2.48 mW at tt, 2.31 mW before both). saturation and the model's noise deck now shunt every node with 1 Tohm, because the buffer's zero-resistor node made saturation stop at fast_cold and the noise deck's operating point fail at slow_cold. signoff/pending lists what is not met: the fast_cold run and two mismatch samples of adc_dc, which stop with 'timestep too small', the 66,000 time points aimed at for adc_dc at tt, the stress set, and the operating points that converge only through ngspice's transient fallback.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply |
| DVDD, DVSS | supply | 1.08 to 1.32 V | logic supply, may come up after AVDD |
| INP, INN | input | AVDD/2 +/- 0.5 V each | differential input, +/-1 V full scale, driven through 100 ohm a side as in every testbench; 10 kohm a side fails, the sample does not settle (stage run at slow_hot, extracted core, outside CI) |
| VREFP | input | 1.000 V | reference, 100 nF at the pin |
| IBIAS | input | 10 uA | bias current into the pin |
| CLK | input | DVDD | 6 MHz conversion clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| CODE[9:0] | output | DVDD | offset-binary code, 512 at 0 V |
| VALID | output | DVDD | high for one clock cycle when CODE changes |
| CAL_DONE | output | DVDD | high once the radix is measured |

RST_N resets the logic asynchronously and is released through a two-flop synchroniser. The converter then waits 96 clock cycles (16 us) for the reference pin to charge, calibrates in two conversions and a radix search of 12 evaluations of 3 cycles, and converts continuously, one sample every 12 clock cycles. CAL_DONE rises 160 clock cycles (26.7 us) after RST_N. While DVDD is below about 0.6 to 0.8 V every analog switch is held open. doc/blocks.md gives the blocks, their ports, the phase table and the timing of every control, doc/layout.md the drawn core, doc/design_review.rst the faults found in the plan and the runs that cover them, and doc/crossings.md the block benches at the crossings of the supply, temperature and process ranges.

## Setting up and running

The project needs the sign-off command `signoff`, which judges every bench and row against the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is printed at the end of every run.

The tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, Magic, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow), Tcl 8.6 with tcllib, GNU make and a C++ compiler. On a fresh machine with these, two commands are enough:

| Command | What it does |
|---|---|
| `make adc` | builds the logic and the core's layout and runs the whole ADC at the typical corner, printing the four codes, the calibrated radix and the uncalibrated codes |
| `make check` | builds everything, runs the tests, runs `signoff run` on signoff/core.toml and signoff/adc.toml and prints signoff/pending (this is what .ci/run calls) |

Other targets: `make stress` runs eight whole-converter runs outside CI, two at each corner with the input levels moved by 1.5 or -2 mV and the first clock edge by -17 or +20 ns (stress/stress.toml), `make model` runs the real-number model on the test parameters, `make logic-bench`, `make logic-reset` and `make flow` run the logic's testbench, reset test and OpenROAD flow, `make crossings` runs the block benches at the crossings (outside CI), `make png` redraws doc/core_layout.png and `make plots` redraws the datasheet's plots (gnuplot, Debian package gnuplot-nox).

## Run time

One adc_dc run covers about 40 us (45 us at tt, with the over-range conversion) of the whole converter from power-up: about 1,030 PSP transistors (314 in the clock generator, 242 in the level shifters, 192 in the switches), the logic in d_cosim, gear integration at the configuration's reltol 1e-4, a 5 ns maximum step and the KLU solver. The run prints its time points, its steps below 1e-13 s from its own time vector, and the points in each stretch of the run.

| adc_dc stretch, tt | Time points, review run (earlier logic) | Time points, clean-clone run at d46761b | Lever |
|---|---|---|---|
| supply ramp | 1,060 | 1,085 | |
| clocked warm-up | 9,919 (16 cycles) | 7,510 (12 cycles) | warm-up cut to the start-up row's 2 us |
| idle wait | 6,804 | 7,113 | |
| calibration | 16,006 | 16,756 | |
| radix search | 12,741 (144 cycles) | 3,217 (36 cycles) | four chained multiply-adds, 3 cycles an evaluation |
| conversions | 42,419 (five) | 42,426 (five) | over-range conversion at tt only |
| whole run | 88,950 | 78,107 | |

The tt run stays above the 66,000 points aimed at (signoff/pending). The over-range conversion, which only the tt row reads, is left out of every other corner's run, which saves about 8,000 points there: slow_hot took 63,339 points against 80,781 in the review run. Fewer devices in the switching logic is the lever not yet taken.

| adc_dc run, clean-clone run at d46761b | Minutes | Time points | Steps below 1e-13 s | Result |
|---|---|---|---|---|
| tt | 42 | 78,107 | 3 | codes 1023, 77, 410, 665, 973 |
| slow_hot | 33 | 63,339 | 0 | 77, 410, 665, 972 |
| slow_cold | 37 | 69,653 | 0 | 77, 410, 665, 973 |
| fast_cold | 27 | 48,247 before the stop | 1 | stopped at 32.17 us |
| tt, mismatch sample 1 | 41 | 78,314 | 1 | 1023, 77, 410, 666, 973 |
| tt, mismatch sample 2 | 26 | 51,887 before the stop | 12 | stopped at 33.58 us |
| tt, mismatch sample 3 | 41 | 77,963 | 18 | 1023, 77, 409, 665, 973 |
| tt, mismatch sample 4 | 0 | 205 before the stop | 0 | stopped at 0.71 us |

Gear replaced the trapezoidal rule, which stopped at clock corners in half of the review's runs, but three of these eight runs stop with gear too. With Sparse 1.3 instead of KLU (clean-clone run at 889529d) fast_cold and the fourth sample converted, the second sample stopped at 21.42 us instead, and slow_cold had not finished after its 90 minutes, so adc_dc stays on KLU. doc/failures.md gives every setting with its runs, stops and collapses. The runs shared the eight cores with up to three simulations outside CI for part of the time, so these minutes are an upper bound.

| CI step, clean clone | Wall time at d46761b | Wall time at 889529d | Wall time at bffd92d |
|---|---|---|---|
| build, tests, signoff/core.toml | 1 minute | 1 minute | 1 minute |
| signoff/adc.toml, spec | 62 minutes | 90 minutes (slow_cold's adc_dc run timed out) | 72 minutes |
| signoff/adc.toml, faults (two entries) | not finished (the run was stopped) | 5 minutes, both faults caught | 6 minutes, both faults caught |
| whole .ci/run | | 96 minutes, red on the two adc_dc rows | 78 minutes, green (SIGNOFF OPEN, every open item in signoff/pending) |

The stress set (`make stress`, outside CI) ran on the committed adc_dc deck: seven of its eight runs converted, with every code within 0.78 LSB of its moved input (largest at slow_hot with the clock 20 ns late) and 0 to 4 steps below 1e-13 s a run, in 27 to 35 minutes each. The tt run with the clock 17 ns early and the inputs 1.5 mV high stopped at 1.35 us, in the supply ramp. With CI's eight that makes 4 stops in 16 runs with gear and KLU.

The clean-clone CI run at bffd92d ran the committed design and decks (the commits after it change documents only). It was green in 78 minutes, within the 100 aimed at, and its adc_dc runs gave the same time points, steps below 1e-13 s, stops and codes as the run at d46761b in the table above, in 33 to 51 minutes each; each row's worst figure in its signoff report equals the one in the results table from the run at 889529d (the per-corner figures were not compared).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them (analog, adc) |
| rtl/ | sequencer, calibration and correction in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| scripts/ | measurement scripts that turn run logs into figures, and the layout script of the core |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| model/ | the real-number model of the stage and sub-ADC, and its testbench |
| flow/ | the OpenROAD flow's configuration and constraints for the logic |
| mk/ | make rules of the model, the logic's benches and flow, and the plots |
| tests/ | tests of the measurement scripts, the logic and the model, and the planted faults (tests/faults) |
| doc/ | datasheet, block reference, model and its parameters, logic verification, drawn core, crossings, design review and design failures |
