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

Every figure below comes from the clean-clone CI run of 2026-12-21 at revision ed719f5 (`bash .ci/run`, which runs `signoff run` on signoff/core.toml and signoff/adc.toml), bench by bench, at the corners of signoff/adc.limits.toml: tt (3.3 V, 27 C), slow_hot (ss, 2.7 V, 125 C), slow_cold (ss, 2.7 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The core (OTA, CMFB and both arrays) is the extracted layout wherever a bench instantiates it (adc_dc, settle, startup, saturation, agree and the model's parameter decks); ota_ac and noise use the core's cells from their schematics with the extracted wire loads; every other block is a schematic. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| DC code error after calibration | at most 2 LSB | 1.2 LSB (codes 78, 409, 665, 973) | 1.2 LSB (78, 410, 665, 973) | 0.6 LSB (77, 409, 665, 973) | run stopped at 23.33 us ('timestep too small') | adc_dc, extracted core |
| DC code error, mismatch samples at tt | at most 2 LSB | 1.2, 1.2, 0.8 and 0.8 LSB (samples 1 to 4) | | | | adc_dc, extracted core |
| Offset (mean code error of the four inputs) | printed | 0.05 LSB; samples 0.55, 0.3, -0.45, -0.45 | 0.3 LSB | -0.2 LSB | | adc_dc, extracted core |
| Calibrated radix x | printed | 0.516312 | 0.516567 | 0.516212 | | adc_dc, extracted core |
| Over-range input (+1.05 V), then -0.85 V | 1023, then within the DC limit | 1023, then 78 (samples 78, 78, 77, 77) | 1023, then 78 | 1023, then 77 | run stopped | adc_dc, extracted core |
| Analog power while converting | at most 3 mW at tt | 2.31 mW | 1.83 mW | 1.83 mW | | adc_dc, extracted core |
| Residue settling error at 70 ns (1 V step) | at most 0.5 mV at slow_hot | | 0.031 mV | | | settle, extracted core |
| OTA DC gain | at least 60 dB | 78.3 dB | 74.0 dB | 79.5 dB | 79.6 dB | ota_ac, schematic |
| Differential phase margin | at least 60 deg | 88.2 deg | 89.8 deg | 89.1 deg | 87.4 deg | ota_ac, schematic |
| Common-mode loop phase margin | at least 45 deg | 91.3 deg | 91.0 deg | 90.6 deg | 91.7 deg | ota_ac, schematic |
| Drawn core, differential phase margin | at least 60 deg | 89.0 deg | 90.7 deg | 89.9 deg | 88.1 deg | core_ac (signoff/core.toml), extracted |
| Reference buffers, smallest phase margin | at least 45 deg | 91.7 deg | 92.1 deg | 91.6 deg | 91.5 deg | buffer_ac, schematic |
| Input-referred noise (estimate from .noise) | at most 200 uVrms at slow_hot | | 158 uVrms | | | noise, schematic |
| OTA output common mode settled after start-up | at most 2 us | 1.17 us | 1.33 us | 1.17 us | 1.17 us | startup, extracted core |
| Comparator threshold error | at most 80 mV | 0.27 mV | 0.51 mV | 0.19 mV | 0.19 mV | comparator, schematic |
| Comparator threshold error, 8 mismatch samples | at most 80 mV | 4.7 to 13.1 mV | | | | comparator, schematic |
| OTA saturation margin at the summing-node extremes | at least 50 mV | | | 133.5 mV | 135.2 mV | saturation, extracted core |
| Phase gap, stuck phases and misplaced pulses | at least 1 ns, none, none | 2.39 ns, none | 3.14 ns, none | 3.55 ns, none (3.58 ns at AVDD 3.6 V, DVDD 1.08 V) | 1.79 ns, none (1.78 ns at 125 C, AVDD 2.7 V, DVDD 1.32 V) | phases, schematic |
| Model residue against the transistors' | at most 1 mV | 0.42 mV | 0.41 mV | 0.23 mV | 0.38 mV | agree, extracted core and model |
| SNDR, -1 dBFS near Nyquist | at least 56 dB | 60.3 dB; samples 60.3 to 60.6 dB | 59.8 dB | 60.4 dB | 60.3 dB | model, parameters from the extracted core |
| DNL | at most 0.6 LSB | 0.23 LSB; samples 0.19 to 0.31 LSB | 0.25 LSB | 0.22 LSB | 0.25 LSB | model |
| INL | at most 1 LSB | 0.28 LSB; samples 0.20 to 0.36 LSB | 0.30 LSB | 0.27 LSB | 0.27 LSB | model |
| SFDR (stretch) | at least 68 dB | 80.0 dB | 80.6 dB | 79.6 dB | 80.6 dB | model |
| ENOB at 1 MS/s (stretch) | at least 9 bits | 9.88 | 9.79 | 9.89 | 9.96 | model |
| Summing-node common mode, d = -1, 0, +1 | at most 5 mV | 69.1 mV | | | | mdac_cm (signoff sim, earlier session), extracted core |

The logic's rows come from the same run: its testbench around the model found 0 failures in 22 checks, the reset test 0 unknown outputs, and the OpenROAD flow routed the logic (4,515 cells) with 0 violations at setup and hold slacks of 49.0 and 0.43 ns at the slow Liberty corner and 49.6 and 0.18 ns at the fast one (5 % derate). The planted faults of the two configurations (a shorted cascode bias resistor, a strip on the sampling bus in the core's layout script, the parity toggled after array A, and a DAC switch on VMID instead of VREFP) were each caught by their row. The parity fault has since left signoff/adc.toml, because signoff shares the cores among the faults and three of them took CI past 120 minutes; tests/logic_bench.test applies it in every CI run and requires logic_bench to fail. doc/datasheet.md gathers these figures per corner, and signoff/pending lists what is not met: the fast_cold run of adc_dc, the summing-node common mode and one finding of the model's parameter decks (design review R23).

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

In the clean-clone CI run at ed719f5 the eight adc_dc runs shared the eight cores and finished after 60 to 68 minutes each, except fast_cold, which stopped at 23.33 us ('timestep too small', listed in signoff/pending). Each run is still three to five times the 15 minutes aimed at. The bench's limit stays at 90 minutes, far below a 50 % margin over the measurement, because CI as a whole must finish within 120 minutes.

| CI step, clean clone at ed719f5 | Wall time |
|---|---|
| build, tests, signoff/core.toml | 2 minutes |
| signoff/adc.toml, spec (eight adc_dc runs first, then every other bench) | 97 minutes |
| signoff/adc.toml, faults (three entries then) | 22 minutes |
| whole .ci/run | 119 minutes |

That run came within a minute of CI's limit, against the 45 minutes aimed at. signoff gives each [[fault]] an equal share of the cores, so the four agree runs of the circuit fault ran two at a time. The logic fault has since left the configuration (tests/logic_bench.test applies it in every run), which leaves the circuit fault four cores and is expected to take about 11 minutes off the faults step; that revision has not been run through CI.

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
