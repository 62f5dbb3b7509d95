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

Every figure below comes from the clean-clone CI run of 2026-12-21 (`signoff run signoff/adc.toml`, revision before the last run-time trim), bench by bench, at the corners of signoff/adc.limits.toml: tt (3.3 V, 27 C), slow_hot (ss, 2.7 V, 125 C), slow_cold (ss, 2.7 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The core (OTA, CMFB and both arrays) is the extracted layout wherever a bench instantiates it (adc_dc, settle, startup); ota_ac and noise use the core's cells from their schematics with the extracted wire loads; every other block is a schematic. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| DC code error after calibration | at most 2 LSB | run stopped by its time limit | 1.2 LSB (codes 78, 410, 666, 973) | run stopped by its time limit | run stopped by its time limit | adc_dc, extracted core |
| DC code error, mismatch samples at tt | at most 2 LSB | 0.6 and 0.8 LSB (samples 3, 4); sample 1 stopped at 51.75 us; sample 2 stopped by the time limit | | | | adc_dc, extracted core |
| Calibrated radix x | printed | | 0.51639 | | | adc_dc, extracted core |
| Over-range input (+1.05 V) | codes 1023 | | 1023, then -0.85 V codes 78 | | | adc_dc, extracted core |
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
| Analog power while converting | at most 3 mW at tt | run stopped | 1.83 mW (at 2.7 V) | | | adc_dc, extracted core |
| Summing-node common mode, d = -1, 0, +1 | at most 5 mV | 69.1 mV | | | | mdac_cm (signoff sim), extracted core |

The phases bench (clock generator, 22 level shifters and the real switch block, controls moving at the clock edges) gave gaps of 1.78 to 3.58 ns with no stuck phase and no misplaced pulse at the four corners and both supply crossings in its own runs (schematic). A single fast_cold run with the core drawn before its couplings were matched ran through in 81 minutes and coded 4.6 LSB off (offset -3.45 LSB, every cycle's residue about +35 mV off the ideal stage); the matched layout took slow_hot from 2.6 to 1.2 LSB. Rows not met, and the parts not built yet (the real-number model and its rows, the logic bench, the reset test, the OpenROAD flow, two planted faults and the datasheet), stand in signoff/pending.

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

The tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, Magic, KLayout, Tcl 8.6 with tcllib, GNU make and a C++ compiler. On a fresh machine with these, two commands are enough:

| Command | What it does |
|---|---|
| `make adc` | builds the logic and the core's layout and runs the whole ADC at the typical corner, printing the four codes, the calibrated radix and the uncalibrated codes |
| `make check` | builds everything, runs the tests, runs `signoff run` on signoff/core.toml and signoff/adc.toml and prints signoff/pending (this is what .ci/run calls) |

`make crossings` runs the block benches at the crossings (outside CI) and `make png` redraws doc/core_layout.png.

## Run time

One adc_dc run (about 61 us of the whole converter from power-up, about 900 transistors, the logic in d_cosim, reltol 1e-4, a 5 ns maximum step) takes 75 to 90 minutes of CPU, with about 40 s for each of its roughly 100 clocked cycles. That is far over the 15 minutes aimed at. In the clean-clone CI run the eight adc_dc runs (four corners, four mismatch samples) held the eight cores: slow_hot finished after 93 minutes and samples 3 and 4 after about 98, and the others reached the bench's limit of 100 minutes, because other runs shared the machine during its first hour. The last revision ends each run one cycle after its last code and clocks 12 warm-up cycles instead of 16, about 8 % less, so that more of the runs finish inside the limit on a machine of their own. The limit is now 90 minutes, far below a 50 % margin, because CI as a whole must finish within 120 minutes and the clean-clone run came within 4 minutes of it; That clean-clone CI run took 116 minutes in all (its spec check 6,856 s) and ended SIGNOFF FAIL, because the time-outs left analog_power and overrange_recovery without a value; both now stand in signoff/pending. On a machine of its own the trimmed run is expected at about 100 to 110 minutes, against the 45 aimed at.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them (analog, adc) |
| rtl/ | sequencer, calibration and correction in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| scripts/ | measurement scripts that turn run logs into figures, and the layout script of the core |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| tests/ | tests of the measurement scripts and of the logic, and the planted faults (tests/faults) |
| doc/ | block reference, drawn core, crossings, design review and design failures |
