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

RESULTS_TABLE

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

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them (analog, adc) |
| rtl/ | sequencer, calibration and correction in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| scripts/ | measurement scripts that turn run logs into figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts and of the logic |
| doc/ | block reference, design review and design failures |
