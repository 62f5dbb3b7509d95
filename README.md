# quasi-radix

quasi-radix is a 10-bit, 500 kS/s cyclic ADC for general-purpose microcontrollers on IHP SG13G2. One flip-around MDAC stage around one fully differential folded-cascode OTA resolves a sampled input in eleven residue cycles, with two capacitor arrays taking turns. The stage gain is drawn one unit short of two (Cs:Cf = 15:16, G = 31/16), and at power-up the converter measures its own radix with the input shorted, so it holds its accuracy from 2.7 to 3.6 V and from -40 to 125 C without trimming. Full scale is +/-1 V differential. The analog runs on sg13_hv devices, cap_cmim and rppd from AVDD, and the sequencer, calibration and correction logic runs on sg13g2_stdcell from a 1.2 V DVDD.

```
 INP, INN --[input TGs]--+
 VCM (calibration) ------+--> array A --+                    +--> comparator +VREF/4 --+
                                        +--> OTA and SC-CMFB +                         +--> level shift --> logic --> CODE[9:0]
 VREFP, VMID, AVSS --[DAC TGs]--> array B +       (core)     +--> comparator -VREF/4 --+                     |
                                                                                                          controls
 IBIAS --> cascode bias, VCM, VX, VMID          CLK --> clock generator --> level shifters --> TG drive (AVDD)
```

## Results

Every figure below comes from the schematic (no part is drawn yet), from the `signoff run signoff/adc.toml` of this revision's CI script on a clean clone (2026-12-20), bench by bench, at the corners of signoff/adc.limits.toml: tt (3.3 V, 27 C), slow_hot (ss, 2.7 V, 125 C), slow_cold (ss, 2.7 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| DC code error after calibration | at most 2 LSB | stopped at 20 us | 114.8 LSB | 107.8 LSB | stopped at 1.1 us | adc_dc |
| DC code error, uncalibrated (drawn radix 31/16) | printed | | 89.8 LSB | 83.8 LSB | | adc_dc |
| Calibrated radix x | printed | | 0.560 (search bound) | 0.560 (search bound) | | adc_dc |
| Analog power while converting | at most 3 mW at tt | stopped | 1.87 mW | 1.87 mW | | adc_dc |
| Residue settling error at 70 ns (largest step, 1 V) | at most 0.5 mV at slow_hot | | 0.168 mV | | | settle |
| OTA DC gain | at least 60 dB | 78.3 dB | 74.0 dB | 79.5 dB | 79.6 dB | ota_ac |
| Differential phase margin | at least 60 deg | 88.6 deg | 90.6 deg | 89.7 deg | 87.5 deg | ota_ac |
| Common-mode loop phase margin | at least 45 deg | 91.3 deg | 90.9 deg | 90.3 deg | 91.7 deg | ota_ac |
| Input-referred noise (estimate from .noise) | at most 200 uVrms at slow_hot | | 158 uVrms | | | noise |
| OTA output common mode settled after start-up | at most 2 us | 1.00 us | 1.17 us | 1.00 us | 0.83 us | startup |
| Comparator threshold error | at most 80 mV | 2.5 mV | 2.5 mV | 2.5 mV | 2.5 mV | comparator |
| Smallest phase non-overlap at the switch gates | at least 1 ns | 1.67 ns | 2.67 ns | 2.30 ns | 1.10 ns | phases |

The whole converter runs from power-up through calibration, radix search and all five conversions at slow_hot and slow_cold (about 50 minutes a run), but it does not convert right yet: the radix search ends at its upper bound and the codes are compressed towards the top of the range (+0.9 V codes as 858 at slow_hot, ideal 972.8). At tt, at fast_cold and in the four mismatch samples the run stops with 'timestep too small'. Both are open and listed in signoff/pending and doc/failures.md. The slow_hot and slow_cold figures above were computed by scripts/measure.tcl from the logs of that CI run, whose own post step could not read them because of the record-name clash fixed since.

The phase bench also passes at the two supply crossings: ss, -40 C, AVDD 3.6 V, DVDD 1.08 V (2.33 ns) and ff, 125 C, AVDD 2.7 V, DVDD 1.32 V (1.42 ns). The real-number model, its linearity and SNDR rows, the agreement run, the logic bench, the reset test and the OpenROAD flow are not built yet, and stand in signoff/pending with every row that is not met.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply |
| DVDD, DVSS | supply | 1.08 to 1.32 V | logic supply |
| INP, INN | input | AVDD/2 +/- 0.5 V each | differential input, +/-1 V full scale |
| VREFP | input | 1.000 V | reference, 100 nF at the pin |
| IBIAS | input | 10 uA | bias current into the pin |
| CLK | input | DVDD | 6 MHz conversion clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| CODE[9:0] | output | DVDD | offset-binary code, 512 at 0 V |
| VALID | output | DVDD | high for one clock cycle when CODE changes |
| CAL_DONE | output | DVDD | high once the radix is measured |

After RST_N rises the converter waits 96 clock cycles (16 us) for the reference pin to charge, calibrates in two conversions and a radix search, and then converts continuously, one sample every 12 clock cycles. doc/blocks.md gives the blocks, their ports and the phase table, and doc/design_review.rst the faults found in the plan and the runs that cover them.

## Setting up and running

The project needs the sign-off command `signoff`, which judges every bench and row against the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is printed at the end of every run.

The tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, Tcl 8.6 with tcllib, GNU make and a C++ compiler. On a fresh machine with these, two commands are enough:

| Command | What it does |
|---|---|
| `make adc` | builds the logic and runs the whole ADC at the typical corner, printing the four codes, the calibrated radix and the uncalibrated codes |
| `make check` | builds everything, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending (this is what .ci/run calls) |

## Run time

One adc_dc run (about 72 us of the whole converter, about 960 transistors, with the logic in d_cosim) took about 50 minutes at slow_hot and slow_cold in the CI run of this revision, with eight runs sharing eight cores. That is far over the 15 minutes aimed at, so the bench has 80 minutes. The CI script took 43 minutes on a clean clone with eight cores, almost all of it in the benches at their corners; the planted fault reruns only ota_ac and takes seconds.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them (analog, adc) |
| rtl/ | sequencer, calibration and correction in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| scripts/ | measurement scripts that turn run logs into figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts and of the logic, and the planted fault (tests/faults) |
| doc/ | block reference, design review and design failures |
