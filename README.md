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

Every figure below comes from the clean-clone CI run of 2026-12-21 at revision 4b079e9 (`bash .ci/run`, which runs `signoff run` on signoff/core.toml and signoff/adc.toml), bench by bench, at the corners of signoff/adc.limits.toml: tt (3.3 V, 27 C), slow_hot (ss, 2.7 V, 125 C), slow_cold (ss, 2.7 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The core (OTA, CMFB and both arrays) is the extracted layout wherever a bench instantiates it (adc_dc, settle, startup, saturation, agree and the model's parameter decks); ota_ac and noise use the core's cells from their schematics with the extracted wire loads; every other block is a schematic. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| DC code error after calibration | at most 2 LSB | 0.6 LSB (codes 77, 410, 665, 973) | 0.8 LSB (77, 410, 665, 972) | 0.6 LSB (77, 409, 666, 973) | 0.6 LSB (77, 410, 665, 973) | adc_dc, extracted core |
| DC code error, mismatch samples at tt | at most 2 LSB | 0.4, 0.4 and 0.8 LSB (samples 1, 2 and 4); the third sample's run stopped at 49.0 us ('timestep too small') | | | | adc_dc, extracted core |
| Offset (mean code error of the four inputs) | printed | 0.05 LSB; samples 0.3, 0.3, none, -0.7 | -0.2 LSB | 0.05 LSB | 0.05 LSB | adc_dc, extracted core |
| Calibrated radix x | printed | 0.516212 | 0.516468 | 0.516098 | 0.516098 | adc_dc, extracted core |
| Over-range input (+1.05 V), then -0.85 V | 1023, then within the DC limit | 1023, then 77 (samples 77, 77, none, 76) | 1023, then 77 | 1023, then 77 | 1023, then 77 | adc_dc, extracted core |
| Analog power while converting | at most 3 mW at tt | 2.31 mW | 1.83 mW | 1.83 mW | 2.56 mW (3.6 V) | adc_dc, extracted core |
| Residue settling error at 70 ns (1 V step) | at most 0.5 mV at slow_hot | | 0.294 mV (reltol 1e-5) | | | settle, extracted core |
| OTA DC gain | at least 60 dB | 78.3 dB | 74.0 dB | 79.5 dB | 79.6 dB | ota_ac, schematic |
| Differential phase margin | at least 60 deg | 88.2 deg | 89.8 deg | 89.1 deg | 87.4 deg | ota_ac, schematic |
| Common-mode loop phase margin | at least 45 deg | 91.3 deg | 91.0 deg | 90.6 deg | 91.7 deg | ota_ac, schematic |
| Drawn core, differential phase margin | at least 60 deg | 89.0 deg | 90.7 deg | 89.9 deg | 88.1 deg | core_ac (signoff/core.toml), extracted |
| Reference buffers, smallest phase margin | at least 45 deg | 91.7 deg | 92.1 deg | 91.6 deg | 91.5 deg | buffer_ac, schematic |
| Input-referred noise (estimate from .noise) | at most 200 uVrms at slow_hot | | 158 uVrms | | | noise, schematic |
| OTA output common mode settled after start-up | at most 2 us | 1.17 us | 1.33 us | 1.17 us | 1.17 us | startup, extracted core |
| Comparator threshold error | at most 80 mV | 0.27 mV | 0.51 mV | 0.19 mV | 0.19 mV | comparator, schematic |
| Comparator threshold error, 8 mismatch samples | at most 80 mV | 4.7 to 13.1 mV | | | | comparator, schematic |
| OTA saturation margin at the summing-node extremes | at least 50 mV | | | 133.6 mV | 135.5 mV | saturation, extracted core |
| Phase gap, stuck phases and misplaced pulses | at least 1 ns, none, none | 2.39 ns, none | 3.14 ns, none | 3.55 ns, none (3.59 ns at AVDD 3.6 V, DVDD 1.08 V) | 1.80 ns, none (1.78 ns at 125 C, AVDD 2.7 V, DVDD 1.32 V) | phases, schematic |
| Model residue against the transistors' | at most 1 mV | 0.40 mV | 0.36 mV | 0.23 mV | 0.38 mV | agree, extracted core and model |
| SNDR, -1 dBFS near Nyquist | at least 56 dB | 60.3 dB; samples 60.3 to 60.6 dB | 59.8 dB | 60.4 dB | 60.3 dB | model, parameters from the extracted core |
| DNL | at most 0.6 LSB | 0.23 LSB; samples 0.19 to 0.31 LSB | 0.27 LSB | 0.22 LSB | 0.25 LSB | model |
| INL | at most 1 LSB | 0.28 LSB; samples 0.20 to 0.36 LSB | 0.28 LSB | 0.27 LSB | 0.27 LSB | model |
| SFDR (stretch) | at least 68 dB | 80.0 dB | 81.3 dB | 79.6 dB | 80.6 dB | model |
| ENOB at 1 MS/s (stretch) | at least 9 bits | 9.96 | 9.79 | 9.91 | 9.96 | model |
| Summing-node common mode, d = -1, 0, +1 | at most 5 mV | 69.1 mV; a two-stage VMID buffer kept on the branch vmid-buffer reads 0.52 mV | 0.68 mV with that buffer | 0.28 mV with that buffer | 0.30 mV with that buffer | mdac_cm (signoff sim, outside CI), extracted core |

The logic's rows come from the same run: its testbench around the model found 0 failures in 22 checks, the reset test 0 unknown outputs, and the OpenROAD flow routed the logic with 0 violations at setup and hold slacks of 49.0 and 0.42 ns at the slow Liberty corner and 49.6 and 0.18 ns at the fast one (5 % derate). The planted faults of the two configurations (a shorted cascode bias resistor and a DAC switch on VMID instead of VREFP in signoff/adc.toml, a strip on the sampling bus in the core's layout script in signoff/core.toml) were each caught by their row, and tests/logic_bench.test applies the fourth (the parity toggled after array A) in every CI run and requires logic_bench to fail. The settling figure is read with reltol 1e-5, because with the configuration's 1e-4 it followed the time grid (0.031 mV in the earlier run, doc/failures.md); a held run at reltol 3e-6 outside CI read 0.333 mV, so the CI figure is still about 0.04 mV low. Array B is cleared in cycle 0 (design review R23), which took the largest code error at tt from 1.2 to 0.6 LSB. The input of adc_dc now ramps with the supplies, so its operating point converges directly at every run but slow_cold. The fast_cold run converts in this run, but the third mismatch sample stops instead: the ramp moved the numerical stop to another run and did not remove its cause. The model's step deck runs with reltol 1e-5, which took the 1 MS/s ENOB at tt from 9.88 to 9.96 bits and the SNDR at slow_hot from 59.75 to 59.83 dB against the run at dab4867. doc/datasheet.md gathers these figures per corner, and signoff/pending lists what is not met: the third mismatch sample of adc_dc, the summing-node common mode, and the operating points that converge only through ngspice's transient fallback.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply |
| DVDD, DVSS | supply | 1.08 to 1.32 V | logic supply, may come up after AVDD |
| INP, INN | input | AVDD/2 +/- 0.5 V each | differential input, +/-1 V full scale |
| VREFP | input | 1.000 V | reference, 100 nF at the pin |
| IBIAS | input | 10 uA | bias current into the pin |
| CLK | input | DVDD | 6 MHz conversion clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| CODE[9:0] | output | DVDD | offset-binary code, 512 at 0 V |
| VALID | output | DVDD | high for one clock cycle when CODE changes |
| CAL_DONE | output | DVDD | high once the radix is measured |

After RST_N rises the converter waits 96 clock cycles (16 us) for the reference pin to charge, calibrates in two conversions and a radix search of 12 evaluations, and then converts continuously, one sample every 12 clock cycles. While DVDD is below about 0.6 to 0.8 V every analog switch is held open. doc/blocks.md gives the blocks, their ports, the phase table and the timing of every control, doc/layout.md the drawn core, doc/design_review.rst the faults found in the plan and the runs that cover them, and doc/crossings.md the block benches at the crossings of the supply, temperature and process ranges.

## Setting up and running

The project needs the sign-off command `signoff`, which judges every bench and row against the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is printed at the end of every run.

The tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, Magic, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow), Tcl 8.6 with tcllib, GNU make and a C++ compiler. On a fresh machine with these, two commands are enough:

| Command | What it does |
|---|---|
| `make adc` | builds the logic and the core's layout and runs the whole ADC at the typical corner, printing the four codes, the calibrated radix and the uncalibrated codes |
| `make check` | builds everything, runs the tests, runs `signoff run` on signoff/core.toml and signoff/adc.toml and prints signoff/pending (this is what .ci/run calls) |

Other targets: `make model` runs the real-number model on the test parameters, `make logic-bench`, `make logic-reset` and `make flow` run the logic's testbench, reset test and OpenROAD flow, `make crossings` runs the block benches at the crossings (outside CI), `make png` redraws doc/core_layout.png and `make plots` redraws the datasheet's plots (gnuplot, Debian package gnuplot-nox).

## Run time

One adc_dc run covers about 61 us of the whole converter from power-up: about 1,030 PSP transistors (314 in the clock generator, 242 in the level shifters, 192 in the switches), the logic in d_cosim, reltol 1e-4 and a 5 ns maximum step. A profile of a 6 us window put 86 % of the CPU in device evaluation, about 640 time points in each clocked warm-up cycle (most within 7 ns of a clock edge) and about 80 in an idle cycle, and 27 % of the time points were rejected by the truncation-error test. The integration method was the one lever left that changes no device: with the trapezoidal rule the tt run gave the same codes, radix and decisions as with gear.

| adc_dc run, outside CI, machine shared with other runs | Method | CPU | Result |
|---|---|---|---|
| tt | gear (the configuration's) | 72 min | codes 78, 409, 665, 973, radix 0.516312 |
| tt | gear, abstol 1e-10, vntol 1e-5 | 68 min | the same codes and radix |
| tt | trapezoidal, abstol 1e-10, vntol 1e-5 | 52 min | the same codes and radix, residues within 2 mV up to r8 |
| slow_hot | trapezoidal, abstol 1e-10, vntol 1e-5 | 46 min | codes 78, 410, 665, 973, radix 0.516567 |
| fast_cold | trapezoidal, abstol 1e-10, vntol 1e-5 | stopped at 4.08 us | 'timestep too small' in the warm-up |
| fast_cold, first 4.6 us | trapezoidal | | passed that point, so adc_dc keeps the default tolerances |

A 20 ns maximum step, which would let the idle cycles coast, stopped the trapezoidal runs at every corner tried (tt at 19.83 us, slow_cold at 1.54 us, the first mismatch sample at 4.0 us, fast_cold at 0.71 us), and damped trapezoidal integration (xmu 0.45) did not change that (tt 20.0 us, slow_cold 19.83 us, fast_cold 1.20 us), so adc_dc keeps 5 ns and the time was bought back in the other benches. The per-run minutes below are from the clean-clone CI runs, where every run shared the eight cores with seven others.

| Bench | Runs | Minutes a run, CI at 4b079e9 | Minutes a run, CI at dab4867 | Change |
|---|---|---|---|---|
| adc_dc | 8 | 49 to 59 (the third sample stopped at 30) | 49 to 57 (fast_cold stopped at 15) | input ramped with the supplies |
| saturation | 2 | 20 to 21 | 19 | row listed first among the project's rows |
| settle | 1 | 22 | 20 | none |
| agree | 4 | 10 to 11 | 7 to 8 | step deck at reltol 1e-5 |
| phases | 6 | 5 to 7 | 5 to 8 | none |
| startup | 4 | 3 to 4 | 2 to 4 | none |
| model | 8 | 5 to 6 | 4 | step deck at reltol 1e-5 |
| flow | 1 | 16 | 16 | none |
| comparator | 12 | 1 | 1 to 2 | none |

signoff starts the benches in the order of the rows that read them. With the saturation row first among the project's rows, saturation started 64 minutes into the spec check instead of 67, and it was again the last bench to finish.

| CI step, clean clone | Wall time at 4b079e9 | Wall time at dab4867 |
|---|---|---|
| build, tests, signoff/core.toml | 1 minute | 2 minutes |
| signoff/adc.toml, spec | 85 minutes | 85 minutes |
| signoff/adc.toml, faults (two entries, agree at four corners for one of them) | 9 minutes | 10 minutes |
| whole .ci/run | 96 minutes | 96 minutes |

That is 24 minutes inside CI's limit of 120, and twice the 45 minutes aimed at. The CI run of the previous landed revision took 104 minutes. With seven of the eight adc_dc runs converting, they hold seven cores for 49 to 59 minutes. adc_dc is still three to four times the 15 minutes aimed at for one run, and its limit stays at 90 minutes, below a 50 % margin over the measurement, because CI as a whole must finish within 120 minutes.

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
