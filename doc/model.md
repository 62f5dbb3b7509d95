# Real-number model

The model (model/analog_model.sv) replaces the analog half of quasi-radix with real-number equations, so that the unchanged logic (rtl/adc_logic.sv) can be run through records far too long for ngspice: a ramp histogram for DNL and INL, and coherent sines for SNDR, SFDR and ENOB. It is driven by the logic's controls exactly as the ideal stage of tests/logic/tb_adc_logic.sv is. The comparators decide 1 ns after a rising clock edge while `run` is high, and the stage samples or amplifies at the falling edge. Array A samples the input (0 V while `cal` is high) and amplifies into array B, which amplifies back crossed. The residue equations follow the residue-error model of "Modeling and Design Optimisation for High-Resolution, High-Speed Pipeline ADC's" (sections 3.1 and 3.3), written for one flip-around stage with two arrays and two sides. Without parameters the model gives exactly the ideal stage's decisions and residues, and model/ideal_check_tb.sv compares the two, cycle by cycle, over 151 conversions from -1.03 to +1.03 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk, run, samp_in, cal, amp_a, amp_b, force_d1, force_hi | input | controls from adc_logic |
| rst_a, rst_b | input | taken for the interface, not used: every amplify phase starts from shorted OTA outputs |
| hi, lo | output | comparator decisions |
| vin | real variable | differential input in volts, written by the testbench (`model.vin = 0.3;`) |
| residue | real variable | OTA output after the last amplify phase |

## Stage equations

For the amplifying array, with side ratios r_p and r_n (Cs/Cf), parasitic p (summing-node capacitance over Cf) and OTA gain A0, each side loses

    loss_s = 1 / (1 + (1 + r_s + p) / A0)        s = p, n

to the finite loop gain, and the array's gain and DAC step are the mean of its sides:

    G = (loss_p (1 + r_p) + loss_n (1 + r_n)) / 2
    S = (loss_p r_p + loss_n r_n) / 2 * vref

The OTA output before settling is

    array A:  u = G (v + n_amp) - d S + (1 + r) offset
    array B:  u = -(G (v + n_amp) - d S) + (1 + r) offset

where v is the array's sample, r = (r_p + r_n)/2, d is -1, 0 or +1 from the comparators (or from force_hi while force_d1 is high), and n_amp is drawn from a normal distribution of rms noise_amplify. Array B is crossed, so its residue changes sign while the offset stays on the OTA outputs. The array that samples next takes the settled output plus a draw of rms noise_sample, and array A takes the input the same way. The comparators compare the settled output (in cycle 0 the input itself) with threshold_hi and threshold_lo.

The amplify phase starts from zero. Without a slew limit the output settles linearly to

    out = u (1 - settle_error)

With a slew limit SR, the model first solves the time constant tau for which a vref step leaves exactly settle_error after amplify_ns (T). A step u then settles to

    |u| <= SR tau:  out = u (1 - exp(-T / tau))
    otherwise:      out = sign(u) (|u| - SR tau exp(-(T - t_s) / tau)),  t_s = (|u| - SR tau) / SR

and to SR T when the slew would take the whole phase. Linear settling only scales G and S, which the calibration takes into x except for its share of S (the error is about settle_error / (G - 1) of a residue). Slewing makes the error depend on the step, which the calibration does not remove.

Noise comes from a 64-bit xorshift generator and the Box-Muller transform. The seed is given by `+seed=N` (default 1), so a run is repeatable, and neighbouring seeds give unrelated streams.

## Parameters

The file named by `+params=FILE` holds `name value` lines in SI units, with `#` starting a comment. A name that is left out keeps its ideal value. An unknown or repeated name, a line that is not one name and one number, an empty file and a value out of range stop the simulation with $fatal. scripts/model.tcl also requires every name to be set, so that no term is left ideal by accident.

| Name | Unit | Ideal | Meaning |
|---|---|---|---|
| ratio_a_p, ratio_a_n, ratio_b_p, ratio_b_n | | 0.9375 | Cs/Cf of each array and side (drawn 15/16) |
| parasitic_a, parasitic_b | | 0 | summing-node parasitic over Cf of each array |
| ota_gain | V/V | infinite | open-loop differential DC gain |
| settle_error | | 0 | relative error of a vref step at the end of the amplify phase, at the run's clock |
| slew_v_per_ns | V/ns | 0 (none) | differential slew-rate limit |
| amplify_ns | ns | | amplify-phase length at the run's clock, needed with settling |
| threshold_hi, threshold_lo | V | +0.25, -0.25 | comparator trip points referred to the stage input |
| offset | V | 0 | stage offset referred to its input |
| noise_sample, noise_amplify | V rms | 0 | noise per sampling and per amplify phase, referred to the stage input |
| vref | V | 1.0 | DAC reference |

Under signoff the parameter files come from scripts/model_params.tcl, which simulates the blocks at the run's corner and writes params.txt (6 MHz) and params_12mhz.txt (12 MHz) in $SIGNOFF_DIR. The hand-set files in tests/cases/model/ serve the make targets:

| File | Contents |
|---|---|
| realistic.txt | ratios 0.9375 with one side of A 0.2 % high and one side of B 0.2 % low, parasitic 0.08, gain 5000, settle_error 1e-4 at 70 ns with a 0.06 V/ns slew limit, 90 uV rms in each phase (about 150 uV rms at the input in all) |
| realistic_12mhz.txt | the same with settle_error 6e-3 at 38.5 ns |
| ratio_low.txt, ratio_low_12mhz.txt | the realistic stage with every ratio 2 % below drawn |
| drawn.txt | every parameter at its ideal value except ota_gain, in the notations the parser takes |
| bad/*.txt | files the model must reject, each with the message expected in its first line |

## Testbench and records

model/model_tb.sv runs the logic and the model from reset through the logic's own calibration, then writes one line per valid code (`code code_uncal`) for each record requested:

| Plusarg | Default | Record |
|---|---|---|
| `+ramp=FILE` | | ramp from -1.02 to +1.02 V, `+hits` conversions per LSB (64), 66,816 conversions |
| `+sine=FILE` | | -1 dBFS sine of `+cycles` periods (1021) in `+samples` conversions (2048) |
| `+clock_mhz=F` | 6 | clock frequency, 500 kS/s at 6 MHz and 1 MS/s at 12 MHz |
| `+params=FILE`, `+seed=N` | ideal, 1 | model parameters and noise seed |

The half clock period is rounded to the 1 ps time step, and the sine frequency is computed from that rounded period. With the unrounded period the record drifts by 16 ns over 2048 conversions, which leaks enough near Nyquist to cost 18 dB of SNDR. The first two codes after a record starts belong to earlier samples and are dropped. Icarus and Verilator give identical codes for the same parameters and seed.

## Measures

scripts/spectrum.tcl reads a record column and computes the figures. It can be sourced or run as `tclsh scripts/spectrum.tcl linearity|sine FILE ?-column N? ?-bits N? ?-cycles N?`, and it exits non-zero on a missing, empty or garbled record.

DNL and INL come from the ramp histogram. Codes 0 and 1023 collect the over-range and are excluded, and both must be hit, so that a ramp that falls short of full scale fails. At least 16 hits per code are required. DNL of code k is its count over the mean count of codes 1 to 1022, less one. INL is the end-point INL at each transition level, the running sum of DNL, which is zero at the first and last transition. The figures are the largest magnitudes, dnl_lsb and inl_lsb, and missing_codes counts codes without a hit.

SNDR, SFDR and ENOB come from an unwindowed FFT (tcllib math::fourier) of a coherent record, whose length must be a power of two of at least 256. The mean is removed and DC is excluded. The signal is the largest bin, and bench runs also require it to be the bin of the requested cycles. SNDR is the signal power over the power of every other bin up to Nyquist, and SFDR is the signal over the largest other bin. Harmonics 2 to 9 are folded into the first Nyquist zone for THD. ENOB is referred to full scale, (SNDR - 1.76 dB - signal level in dBFS) / 6.02, so that the -1 dBFS sine gets its 1 dB back.

tests/spectrum.test checks these against signals with known answers: an ideal 10-bit quantizer at -1 dBFS (60.96 dB) and at half amplitude (6 dB less, same ENOB), harmonics at -60 to -66 dBc in both orders, a missing code, wide and narrow codes in both orders, a code of twice the width, bows of +0.8 and -0.8 LSB, and short, empty and garbled records.

## Running

| Command | What it does |
|---|---|
| `make test-model` | ideal check in Icarus, bare and with drawn.txt, every file in bad/ rejected with its message, model.tcl stopped by an incomplete file, and the same 12 MHz sine codes from Icarus and Verilator with realistic_12mhz.txt and seed 3 |
| `make model` | builds the Verilator model and runs scripts/model.tcl on ideal parameters, realistic.txt and ratio_low.txt (build/model/ideal, realistic, ratio_low) |
| `tclsh scripts/model.tcl --params FILE --params-12mhz FILE` | one run on given parameter files, in build/model/run or `--dir DIR`, `--seed N`, `--binary FILE` for a built model |
| `tclsh scripts/model.tcl --ideal` | one run without parameters |

Under signoff, model.tcl runs scripts/model_params.tcl, builds its own Verilator model in $SIGNOFF_DIR, takes the seed from SIGNOFF_SEED and prints the figures as `name = value`: sndr_db, sfdr_db, enob_bits, dnl_lsb, inl_lsb, missing_codes, sndr_1msps_db, enob_1msps_bits, the same with `_uncal` from code_uncal (the drawn radix 31/16), and the calibrated radix x at both clocks (radix_x, radix_1msps_x). Without SIGNOFF_DIR it needs `--params` or `--ideal`. It exits non-zero when the parameter benches, the build, a simulation or a measure fail. One run takes about 15 s, most of it the Verilator build, and about 3 s with a built model.

## Results

The figures below are from the model, printed by `make model` at revision 4c795fa with seed 1, with the parameter files named in each column. They are not from the schematic or the layout, and the parameter files are set by hand rather than taken from the block benches.

| Figure | Ideal | realistic | realistic, drawn radix | ratio_low | ratio_low, drawn radix |
|---|---|---|---|---|---|
| SNDR, 500 kS/s, -1 dBFS at 249.3 kHz | 60.78 dB | 59.97 dB | 59.99 dB | 60.06 dB | 51.07 dB |
| SFDR | 78.9 dB | 77.3 dB | 76.7 dB | 77.9 dB | 53.2 dB |
| ENOB, 500 kS/s | 9.97 | 9.84 | 9.84 | 9.85 | 8.35 |
| DNL | 0.13 LSB | 0.44 LSB | 0.44 LSB | 0.36 LSB | 1.00 LSB |
| INL | 0.17 LSB | 0.41 LSB | 0.42 LSB | 0.40 LSB | 3.45 LSB |
| Missing codes | 0 | 0 | 0 | 0 | 4 |
| SNDR, 1 MS/s | 60.96 dB | 59.31 dB | 56.93 dB | 59.38 dB | 48.37 dB |
| ENOB, 1 MS/s | 10.00 | 9.73 | 9.33 | 9.74 | 7.90 |
| Calibrated x, 6 MHz | 0.516098 | 0.516312 | | 0.521236 | |

The ideal DNL of 0.13 LSB is the rounding of about 4300 raw levels into 1024 codes. The DNL of the realistic stage comes from the 0.2 % difference between arrays A and B, which the single calibrated radix cannot follow. Seed 2 of the realistic stage gives 60.06 dB and 0.38 LSB DNL. At 12 MHz the slew-limited settling error of 6e-3 costs 0.7 dB after calibration and 3.1 dB with the drawn radix.
