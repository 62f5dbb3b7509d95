# quasi-radix 10-bit 500 kS/s cyclic ADC

quasi-radix is a 10-bit cyclic (algorithmic) analog-to-digital converter for general-purpose microcontrollers on IHP SG13G2. It converts a ±1 V differential input at 500 kS/s from a 6 MHz clock. One switched-capacitor stage around one fully differential folded-cascode OTA resolves each sample in eleven residue cycles, and a 1.5-bit sub-ADC takes one decision a cycle. The stage gain is drawn one unit short of two and is measured by the converter itself at power-up, so the code stays accurate from 2.7 to 3.6 V and from -40 to 125 C without trimming. The analog part runs from AVDD on sg13_hv devices, cap_cmim and rppd. The sequencer, calibration and correction run from a 1.2 V DVDD on sg13g2_stdcell.

## Operation

### Stage

The stage is a flip-around multiplying DAC with two capacitor arrays, A and B, of 15 sampling and 16 feedback units a side (40 fF units). While one array amplifies, the other samples its output, so every clock cycle yields one residue. Array A samples the input in cycle 0 and amplifies in cycles 1, 3, ... 11. Array B samples the residue and amplifies it back in cycles 2, 4, ... 10.

With Cs:Cf = 15:16 the stage computes

    r = G v - d S,    G = 1 + Cs/Cf = 31/16,    S = (Cs/Cf) VREF = 0.9375 V

where d is -1, 0 or +1. The two comparators of the sub-ADC trip at +VREF/4 and -VREF/4. A gain below two keeps the forced residues of the calibration 62 mV inside the range, where a gain of exactly two would put them on the unstable fixed point of the recursion. Twelve decisions of gain 1.9375 give about 4300 raw levels, about four for each output code. The redundancy of the 1.5-bit decision tolerates comparator threshold errors up to ±250 mV.

Array B is wired crossed in its amplify connection, so the residue on the OTA outputs changes sign after every B cycle. The DAC of each array takes the raw comparator decisions, and only the digital weights carry the sign p(k) = + + - - + + - - + + - - for k = 1 to 12. The crossing reduces the OTA offset referred to the input from about 2.5 Vos to about 0.46 Vos.

### Calibration

After reset the converter measures its radix with the input shorted to VCM. It runs two conversions with array A sampling VCM on both sides, the first with d1 forced to -1 and the second with d1 forced to +1. The first residues then differ by exactly 2S, and the decision differences Dd(k) = p(k) (d(k, low) - d(k, high)) carry that jump through the later cycles. The reciprocal radix x = 1/G is the root of

    f(x) = sum over k = 2..12 of Dd(k) x^(k-1) - 2

which is monotonic near x = 16/31. The logic bisects x over [0.48, 0.56] in 12 evaluations of f in Horner form, which leaves x within 2e-5. x is held as an 18-bit fraction.

### Corrected code

Each conversion gives

    CODE = clip(round(512 + 512 (1 - x) sum over k = 1..12 of p(k) d(k) x^(k-1)), 0, 1023)

The factor (1 - x) is the calibrated DAC step, because S = (G - 1) VREF in a flip-around stage. One radix removes the ratio error of the arrays, and the OTA's finite gain leaves only a small gain error. A difference between arrays A and B is not removed, and it is the main term of the DNL. The code is offset binary, 512 at 0 V, with one LSB of 1.953 mV.

## Block diagram

```
                     +------------------ core (drawn) -------------------+
 INP, INN ---[TG]----+--> array A, 15 + 16 units a side --+              |
 VCM -----[TG, cal]--+                                    +--> OTA and   +--> outp, outn --+
 VREFP, VMID, AVSS --+--> DAC plates of both arrays       |    SC-CMFB   |                 |
          [TG]       +--> array B, crossed in amplify ----+              |                 |
                     +---------------------------------------------------+                 |
                                                                                           v
 IBIAS --> bias: cascode mirror, VCM, VX, VMID           comparators at +VREF/4 and -VREF/4
                                                                                           |
                                                                      level shifters down  |
                                                                                           v
 CLK --+--> clock generator --> level shifters up --> TG drive       logic: sequencer,
       |         ^                                                   calibration, correction
       |         +-------------------- controls ---------------------+      |
       +-------------------------------------------------------------+      +--> CODE[9:0], VALID, CAL_DONE
```

The core (OTA, common-mode feedback and both capacitor arrays) is drawn and simulated from its extracted netlist. doc/blocks.md gives every block's ports and the phase of every switch.

![Layout of the drawn core](core_layout.png)

*Layout of the drawn core, rendered by `make png` from build/layout/core.gds (scripts/layout/core.tcl). doc/layout.md describes it.*

## Pins

The pin names of the top-level subcircuit `adc` (spice/adc.spice) are the lower-case forms of those below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply |
| DVDD, DVSS | supply | 1.08 to 1.32 V | logic supply, may come up after AVDD |
| INP, INN | analog input | AVDD/2 ± 0.5 V each, common mode AVDD/2 ± 0.2 V | differential input, ±1 V full scale, driven through 100 ohm a side, as in every testbench; 10 kohm a side fails (Electrical characteristics) |
| VREFP | analog input | 1.000 V | reference, 100 nF at the pin |
| IBIAS | analog input | 10 uA | bias current into the pin |
| CLK | input | DVDD | 6 MHz conversion clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| CODE[9:0] | output | DVDD | offset-binary code, 512 at 0 V |
| VALID | output | DVDD | high for one clock cycle when CODE changes |
| CAL_DONE | output | DVDD | high once the radix has been measured |

## Timing

### Conversion

One conversion takes 12 clock cycles of 166.7 ns. Phase 1 (CLK high) decides and resets, and phase 2 (CLK low) amplifies. The phases are separated by non-overlap gaps of at least 1 ns, and each sampling phase has an early copy that opens the top plates first (bottom-plate sampling). The residue must settle within 70 ns of the start of the amplify phase, which lasts about 79 ns.

| Cycle | Phase 1 | Phase 2 |
|---|---|---|
| 0 | d12 of the previous conversion taken, array A reset | array A and the comparators sample INP, INN |
| 1, 3, ... 11 | d1, d3, ... d11 taken, array B reset | array A amplifies, array B samples the residue |
| 2, 4, ... 10 | d2, d4, ... d10 taken, array A reset | array B amplifies crossed, array A samples the residue |

The input is sampled at the end of phase 2 of cycle 0. CODE and VALID change at the rising CLK edge that starts cycle 1 of the next conversion, 12 cycles (2.0 us) after the sampling instant. VALID is high for one cycle of every 12.

### Power-up and calibration

RST_N resets the logic asynchronously, and its release passes through two flip-flops on the rising CLK edge, so the sequence below starts two edges after RST_N rises. Cycles are counted in rising CLK edges after the release (rtl/adc_logic.sv).

| Step | Cycles | Analog |
|---|---|---|
| release synchroniser | 2 | idle |
| reset | 1 | idle |
| wait | 96 (16 us) | clocked for the first 12 cycles, so the bias and the common-mode loop settle, then idle |
| calibration conversion, d1 forced to -1 | 12 | clocked, array A samples VCM |
| calibration conversion, d1 forced to +1 | 12 | clocked, array A samples VCM |
| tail | 1 | clocked, gives d12 of the second conversion |
| radix search | 36 (12 evaluations of 3 cycles) | idle |
| conversions | 12 each | clocked |

CAL_DONE rises at the 160th rising edge (26.7 us) after the release of RST_N, together with the first conversion's cycle 0, and the first VALID follows at the 173rd (28.8 us). These counts were taken from rtl/adc_logic.sv in Icarus (tests/logic/tb_adc_logic.sv and tests/logic/tb_logic_bench.sv, with the release at five phases of the clock).

### Power-up sequence and reference decoupling

AVDD, the reference and the bias current may be ramped together from zero. DVDD may come up after AVDD. While DVDD is below a threshold of 0.57 to 0.82 V, depending on the corner, every analog switch is held open. RST_N must stay low until AVDD, DVDD and the reference source are up and CLK is running.

VREFP carries the DAC charge of every cycle and must be decoupled at the pin. The calibration takes the DAC step S from VREFP, so VREFP must have settled before the first calibration conversion starts, 99 cycles after RST_N rises. The testbenches drive the pin from a 1.000 V source through 25 ohm into 100 nF (with 20 mohm of series resistance), a time constant of 2.5 us, and release RST_N about 1 us after the supplies and the reference have reached their final values. The 16 us wait is then 6.4 time constants, which brings VREFP within 0.2 % of its final value. With a larger source resistance or pin capacitor, RST_N must be released correspondingly later. Calibrating on a reference that is still rising moves x by up to 2 % and the DC codes by up to 4 LSB.

## Electrical characteristics

Conditions, unless stated otherwise: AVDD 2.7 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 125 C, CLK 6 MHz, VREFP 1.000 V, IBIAS 10 uA, INP and INN driven through 100 ohm a side, as in every testbench. A source of 10 kohm a side fails, because the sample does not settle within the sampling phase: in a stage run at slow_hot with the extracted core and +0.97 V in, outside CI, the first residue came out about 25 mV short. The corners are tt (3.3 V, 27 C), slow_hot (ss, 2.7 V, 125 C), slow_cold (ss, 2.7 V, -40 C) and fast_cold (ff, 3.6 V, -40 C), with the kit's wcs passives at the slow and bcs passives at the fast corners.

### Transistor level

Every figure in this table comes from the clean-clone CI runs of 2026-12-22, as listed in the results of README.md: the adc_dc rows from the run at revision d46761b, whose adc_dc deck is the committed one, and every other row from the run at 889529d, which differs only in adc_dc's solver. Min and max are taken over the corners that were measured, and typical is tt. "Extracted" means the core from its extracted layout with every other block from its schematic. The benches ota_ac and noise take the core's cells from their schematics with the wire loads of the extracted layout. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Parameter | Limit | Min | Typ | Max | Netlist | Bench | Status |
|---|---|---|---|---|---|---|---|
| DC code error after calibration (-0.85, -0.2, +0.3, +0.9 V) | at most 2 LSB | 0.6 LSB, tt and slow_cold | 0.6 LSB | 0.8 LSB, slow_hot | extracted | adc_dc | open: the fast_cold run stops at 32.17 us ('timestep too small') |
| DC code error, 4 mismatch samples at tt | at most 2 LSB | 0.4 LSB, sample 1 | | 0.6 LSB, sample 3 | extracted | adc_dc | open: samples 2 and 4 stop at 33.58 and 0.71 us |
| Offset, mean code error of the four inputs | | -0.2 LSB, slow_hot | 0.05 LSB | 0.05 LSB, tt and slow_cold | extracted | adc_dc | printed |
| Calibrated radix x | | 0.516098, tt | 0.516098 | 0.516487, slow_hot | extracted | adc_dc | printed |
| Over-range input +1.05 V | code 1023, next conversion right | | 1023, then 77 | | extracted | adc_dc, tt and its samples | met |
| Analog power while converting, IBIAS included | at most 3 mW at tt | | 2.48 mW | | extracted | adc_dc | met |
| Residue settling error 70 ns into amplify, 1 V step | at most 0.5 mV at slow_hot | | | met at slow_hot; no figure is given, because the settle bench's reading follows the run's time step | extracted | settle | met |
| OTA DC gain | at least 60 dB | 74.0 dB, slow_hot | 78.3 dB | 79.6 dB, fast_cold | schematic | ota_ac | met |
| OTA differential phase margin | at least 60 deg | 87.4 deg, fast_cold | 88.2 deg | 89.8 deg, slow_hot | schematic | ota_ac | met |
| Common-mode loop phase margin | at least 45 deg | 90.7 deg, slow_cold | 91.3 deg | 91.5 deg, fast_cold | schematic | ota_ac | met |
| Reference buffers, smallest phase margin (VMID buffer) | at least 45 deg | 69.3 deg, slow_hot | 70.6 deg | 75.8 deg, slow_cold | schematic | buffer_ac | met |
| Summing-node common mode, spread over d = -1, 0, +1 | at most 5 mV | 0.12 mV, tt | 0.12 mV | 0.89 mV, slow_hot | extracted | mdac_cm | met |
| Input-referred noise (estimate from .noise) | at most 200 uVrms at slow_hot | | | 158 uVrms, slow_hot | schematic | noise | met |
| Start-up, OTA output common mode settled | at most 2 us | 0.83 us, tt and slow_cold | 0.83 us | 1.17 us, slow_hot | extracted | startup | met |
| Comparator threshold error | at most 80 mV | 0.19 mV, slow_cold, fast_cold | 0.27 mV | 0.51 mV, slow_hot | schematic | comparator | met |
| Comparator threshold error, 8 mismatch samples at tt | at most 80 mV | 4.7 mV | | 13.1 mV | schematic | comparator | met |
| OTA saturation margin at the summing-node extremes | at least 50 mV | 133.3 mV, slow_cold | | 136.9 mV, fast_cold | extracted | saturation | met |
| Non-overlap gap at the switch gates | at least 1 ns | 1.78 ns, fast_cold crossing (125 C, AVDD 2.7 V, DVDD 1.32 V) | 2.39 ns | 3.59 ns, slow_cold crossing (AVDD 3.6 V, DVDD 1.08 V) | schematic | phases, four corners and both supply crossings | met, no stuck phase and no misplaced pulse |
| Model residue against the transistors' | at most 1 mV | 0.23 mV, slow_cold | 0.38 mV | 0.38 mV, tt | extracted and model | agree | met |

The VMID buffer has two stages: a 20 uA PMOS input stage, a 160 um NMOS sink under a 30 uA PMOS pull-up, and 0.6 pF of Miller compensation with a 7.3 kohm zero resistor, so it sinks the 0.8 pC that each d = 0 step pushes into VMID. The drawn core's own differential phase margin (core_ac, signoff/core.toml, extracted) reads 88.1 to 90.7 degrees in the run at 889529d.

### Model

The real-number model (doc/model.md) runs the unchanged logic through records far too long for the transistor netlist. In the CI run its parameters come from block decks of the extracted core, the comparators and the switches at each corner and mismatch sample (doc/model_params.md), and seed 1 draws the noise.

| Parameter | Limit | Min | Typ | Max | Status |
|---|---|---|---|---|---|
| SNDR, -1 dBFS at 249.3 kHz | at least 56 dB | 59.83 dB, slow_hot | 60.33 dB | 60.57 dB, sample 4 | met |
| DNL | within 0.6 LSB | 0.19 LSB, sample 1 | 0.23 LSB | 0.31 LSB, sample 4 | met |
| INL | within 1.0 LSB | 0.20 LSB, sample 2 | 0.28 LSB | 0.36 LSB, sample 3 | met |
| SFDR | at least 68 dB (stretch) | 79.6 dB, slow_cold | 80.0 dB | 81.5 dB, sample 1 | met |
| ENOB, 1 MS/s (12 MHz clock) | at least 9 bits (stretch) | 9.79, slow_hot | 9.96 | 9.98, sample 2 | met |

The plots below use hand-set parameter files (tests/cases/model/realistic.txt, with a 0.2 % difference between arrays A and B, and ratio_low.txt), so that the curves show the calibration at work on a worse stage than the drawn one. With every Cs/Cf ratio 2 % below drawn the calibrated SNDR is 60.06 dB against 51.07 dB with the drawn radix, and the DNL 0.36 LSB against 1.00 LSB (`make model` at 4c795fa).

### Rows not met

signoff/pending lists every row that is not met yet. At this revision it holds the rows below.

| Row | State |
|---|---|
| dc_code_error | met at tt, slow_hot and slow_cold; the fast_cold run stops at 32.17 us with 'timestep too small' |
| dc_code_error_mismatch | met by samples 1 and 3; the runs of samples 2 and 4 stop at 33.58 and 0.71 us |
| operating_point | the operating points of startup, saturation, mdac_cm, the model's noise decks and adc_dc at slow_cold converge only through ngspice's transient fallback |

One adc_dc run took 33 to 42 minutes in the CI run at d46761b with eight runs on eight cores, more than twice the 15 minutes aimed at.

## Error budget

The budget refers every error term to the input, summed over the cycles with a weight of 1/G a cycle, after calibration.

| Term | Budget | Measured | Source |
|---|---|---|---|
| capacitor ratio, one array | removed by calibration | SNDR 60.06 dB calibrated and 51.07 dB with the drawn radix, at 2 % ratio error | model, ratio_low.txt |
| array A against B | 0.32 LSB DNL with rounding | 0.44 LSB DNL with a 0.2 % difference | model, realistic.txt |
| Cs P/N mismatch with the DAC common-mode step | 0.27 LSB (1 sigma) at 3.6 V | common-mode spread 0.12 to 0.89 mV over the corners | mdac_cm, extracted |
| finite OTA gain | 0.3 LSB gain error, 0.1 LSB INL, at 72 dB | 74.0 dB at the worst corner | ota_ac, schematic |
| incomplete settling | 0.25 mV at 70 ns, 0.1 LSB | over the budget, within the 0.5 mV limit; the settle bench's reading follows the run's time step | settle, extracted, slow_hot, reltol 1e-5 |
| comparator threshold | ±80 mV against ±250 mV of redundancy | 0.51 mV worst corner, 13.1 mV worst mismatch sample | comparator, schematic |
| raw-code rounding | 0.25 LSB DNL | 0.13 LSB DNL | model, ideal stage |
| offset, untrimmed | 0.7 LSB at 2.5 sigma | 0.3 and -0.2 LSB over samples 1 and 3 (-0.7 to 0.3 LSB over four samples in the run at 4b079e9) | adc_dc, extracted |
| noise | 170 uVrms | 158 uVrms (estimate from .noise) | noise, schematic, slow_hot |

The four DC inputs share their 2 LSB between quantization (0.5 LSB), offset at 2.5 sigma (0.96 LSB with the Cs P/N term), gain error (0.4 LSB) and INL (0.3 LSB).

| Part | Power budget at tt |
|---|---|
| OTA and CMFB | 1.6 mW |
| bias, VCM, VX, VMID | 0.3 mW |
| comparators | 0.1 mW |
| clock generator, level shifters, switch drivers | 0.5 mW |
| reference | 0.05 mW |
| margin | 0.45 mW |

The whole converter drew 2.48 mW from AVDD and the reference at tt, IBIAS included, in the CI run at d46761b (2.31 mW before IBIAS and the two-stage VMID buffer were counted).

## Characteristic curves

The plots in doc/plots/ are generated files, and `make plots` regenerates every one of them from its runs (mk/plots.mk). The runs quoted below used the model, logic and circuits of revision bc8558e. It needs gnuplot from the Debian package gnuplot-nox. The model plots take their parameter files from PLOT_PARAMS and PLOT_PARAMS_LOW, which default to realistic.txt and ratio_low.txt.

![DNL and INL](plots/linearity.png)

*DNL and INL from the ramp histogram (64 conversions a code), calibrated codes. Model with realistic.txt and seed 1, `make plots`. DNL 0.44 LSB, INL 0.41 LSB, no missing code.*

![Output spectrum](plots/spectrum.png)

*Output spectrum of a -1 dBFS sine at 249.3 kHz (1021 cycles in 2048 conversions, unwindowed), calibrated codes. Model with realistic.txt and seed 1, `make plots`. SNDR 59.97 dB, SFDR 77.3 dB, ENOB 9.84.*

![SNDR against input frequency](plots/sndr.png)

*SNDR of a -1 dBFS sine against its frequency, six coherent records of 2048 conversions, each its own run from reset with seed 1. Model with realistic.txt, and with ratio_low.txt calibrated and with the drawn radix, `make plots`.*

![Residue settling](plots/residue_settling.png)

*Differential residue of the largest step (full-scale input, d1 forced to +1) through the first amplify phase of array A, and its error against the final value of a second run with the amplify phase held for 1.5 us. Extracted core with every other block from its schematic, at slow_hot (ss, 2.7 V, 125 C), from benches/plots/residue_settling.sp run by `make plots` through `signoff sim` with reltol 1e-5, as the settle bench runs. The error read at 70 ns follows the run's time step, so no figure is given for it. The phase lasts 80.7 ns at the gate of array A's summing switch. The steps after 77 ns are the switches opening at the end of the phase.*
