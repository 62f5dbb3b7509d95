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

RESULTS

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

RUNTIME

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
