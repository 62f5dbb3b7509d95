# Model parameters and agreement

The real-number model of the stage (model/analog_model.sv) is set by a file of measured parameters. scripts/model_params.tcl writes that file from four short ngspice decks of the blocks (benches/model/), at the corner and mismatch seed of the command bench that calls it, and the agree bench (scripts/agree.tcl) holds the model to the transistor stage over a DC sweep of the stage input. Every deck includes the corner header and the core netlist that signoff hands to the command bench, so the core is the extracted layout wherever the configuration draws it, and the bias block, switch block and comparators are their schematics.

| Command | Writes in $SIGNOFF_DIR | Prints |
|---|---|---|
| `tclsh scripts/model_params.tcl` (run by scripts/model.tcl) | params.txt (6 MHz clock), params_12mhz.txt (12 MHz clock), the decks and their logs | every parameter, the settling error and slew rate at both clocks, the small-signal OTA gain |
| `tclsh scripts/agree.tcl` (bench agree) | the same parameter files, agree_table.txt (one line a point) | residue_error_mv, points |

Both scripts exit non-zero when a deck fails, when a measure is missing from its log, or when a record or a waveform cannot be read. The parameter files name the corner, the seed and the netlist (extracted or schematic) in their first lines.

## Parameters

| Parameter | Deck | Measurement |
|---|---|---|
| ratio_a_p, ratio_a_n, ratio_b_p, ratio_b_n | core_ac.sp | Cs over Cf of each array and side. The plates of the bare core are driven ±0.5 V differentially at 1 MHz, one group at a time, and the current into each summing node (the array's top plates and the OTA input wiring of that side) gives the capacitance. Cs comes from the array's sampling plates. Cf comes from every net that follows the outputs while the array amplifies: its own feedback plates, the other array's plates and the output wiring. Array B amplifies crossed, so its p side sums on sumn and feeds back from outn. |
| parasitic_a, parasitic_b | core_ac.sp | The core with the switch block in each amplify state (d = 0), summing nodes driven ±0.5 V at 1 MHz and outputs held. The total capacitance less Cs and Cf, over Cf, averaged over both sides. It includes the OTA input pair, the switch junctions and the wiring. |
| ota_gain | core_ac.sp | Open-loop differential gain at 10 Hz, with the outputs held at DC through 1 GH at differential swings of -1, -0.5, 0, 0.5 and 1 V. The value written is the swing over the integral of 1/A, the single gain that needs the same OTA input over the whole residue range. |
| settle_error, slew_v_per_ns | step.sp | A full-scale step (vin = 1 V, d = +1) with its amplify phase held for 300 ns. settle_error is the residue's distance from its final value at amplify_ns, over the final value. The held residue droops with junction leakage when hot (about 2 mV/µs at slow_hot), so the final value is the straight line through the residue two and three 6 MHz amplify phases into the hold, taken back to amplify_ns. The slew rate is the largest rate of change of the differential output from 1 ns into the phase to amplify_ns, because the first half nanosecond holds the step that the DAC and feedback plates couple straight to the outputs. |
| amplify_ns | (phase timing) | From the summing switch closing to the next array's top plates opening, both at mid-edge: 81.13 ns at 6 MHz, 39.47 ns at 12 MHz. |
| offset | step.sp | The residue at vin = 0 for d = -1, 0 and +1, averaged and divided by 1 + the mean ratio of array A. The DAC steps cancel in the average. |
| threshold_hi, threshold_lo | comparator.sp | Both comparators on the residue path, each from its own residue source with 500 Ω a side, bisected in 14 halvings over 0 to ±1.28 V (0.08 mV). |
| noise_sample, noise_amplify | noise.sp | An estimate from .noise, 100 Hz to 100 GHz, with each phase frozen in its switch state. noise_sample is the charge that array A samples from the input (schematic arrays and switches). The amplify phase of array A (core) is read as the charge that array B samples, less one noise_sample, which the model adds to every sample itself, and referred to the input through 1 + the mean ratio of array A. |
| vref | none | 1.0 V, the bench reference. |

The 12 MHz file differs only in settle_error, slew_v_per_ns and amplify_ns, which are read on the same held step at 39.47 ns. Its sampling phase is therefore the 6 MHz one, which leaves the input and the comparators more time than a 12 MHz clock would.

Each deck draws its own mismatch at the run's seed, so the parameters of one sample come from separate instances of the arrays, the OTA and the comparators.

## Stage decks

step.sp and agree.sp share benches/model/stage.spice: the bias block, the core, the switch block and both comparators, as in the stage fixture but without the down shifters (the sources drive the DAC switches, so the shifters only loaded the comparator outputs), and with the switch controls driven straight from sources at AVDD through 100 Ω instead of through the clock generator and the 22 level shifters. This cuts a clocked cycle to about 5 s of CPU at tt. The sources follow the clock generator's phase order with 1 ns edges:

| Phase | Edge starts rising | Edge starts falling |
|---|---|---|
| ph1 and the phase-1 resets | 3.3 ns after the rising clock edge | 0.5 ns after the falling clock edge |
| ph2e (top plates of the sampling array) | 2.5 ns after the falling clock edge | 0.3 ns after the next rising edge |
| ph2 and the controls gated by it | 2.5 ns after the falling clock edge | 1.3 ns after the next rising edge |

Each run starts from an operating point with the supplies and the reference at their final values and the first phase 1 already under way, so that the reset switches give every plate and summing node a DC path. rshunt = 1e12 and 1 GΩ from cmctl to vcmbias cover the nodes that only capacitors reach. 10 warm-up cycles follow, with both arrays reset in phase 1 and array A sampling in phase 2, as the logic clocks its warm-up.

The operating point fails at slow_hot, and ngspice's transient operating point then leaves the 100 nF reference pin about 18 mV short, which would take tens of microseconds to recover through the 25 Ω source. The stage decks therefore put 10 nF on the pin, which recovers within the warm-up (250 ns time constant). A cycle's DAC charge moves it by under 0.1 mV.

## Agreement

The sweep takes 21 inputs from -1 V to +1 V in 0.1 V steps, each at every decision whose ideal residue (31/16 vin - d 15/16 V) stays within ±1 V, which is 33 points. Every point is one conversion: array A samples the input, then amplifies it with the point's decision on its DAC while array B samples the residue. The transistor residue is read on the OTA outputs where array B's top plates open.

benches/agree_tb.sv runs analog_model in Icarus on the same points, with agree_params.txt of the same corner. That file is written from the core_ac and step decks alone, with the ideal thresholds of ±VREF/4 and both noise terms set to zero, because every decision of the sweep is forced and the transient is noiseless, so the comparator and noise decks are not run. It writes the point's decision over the comparators' outputs before the falling edge, so the DAC takes it. The figure residue_error_mv is the largest |model - transistor| over the points, and agree_table.txt lists every point. Array B's amplify phase is not part of the sweep.

## Results

The figures below come from the agree bench, run as `signoff sim build/params_config/adc.toml agree --corner CORNER --samples 0 -j 1` at revision 9f79c90, where build/params_config/adc.toml is signoff/adc.toml with the agree bench added. The core is the extracted layout, and the rest is schematic. The parameters are those of params.txt (6 MHz) except where a row names the 12 MHz file, and the noise terms are estimates from .noise.

| Parameter | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| ratio_a_p | 0.93810 | 0.93802 | 0.93803 | 0.93817 |
| ratio_a_n | 0.93810 | 0.93801 | 0.93802 | 0.93816 |
| ratio_b_p | 0.93710 | 0.93711 | 0.93712 | 0.93706 |
| ratio_b_n | 0.93711 | 0.93711 | 0.93712 | 0.93707 |
| parasitic_a | 0.785 | 0.704 | 0.712 | 0.888 |
| parasitic_b | 0.774 | 0.694 | 0.702 | 0.876 |
| ota_gain (small-signal gain at zero swing) | 7873 (8232) | 3251 (5030) | 7904 (9454) | 9231 (9595) |
| settle_error, 6 MHz | 1.3e-05 | 1.8e-05 | 3.9e-06 | 3.9e-06 |
| settle_error, 12 MHz | 0.0014 | 0.0099 | 0.0013 | 0.0004 |
| slew_v_per_ns | 0.097 | 0.070 | 0.099 | 0.093 |
| threshold_hi, threshold_lo (V) | +0.2497, -0.2497 | +0.2495, -0.2495 | +0.2498, -0.2498 | +0.2498, -0.2498 |
| offset (mV) | -0.040 | -0.018 | -0.024 | -0.056 |
| noise_sample (µV) | 80.9 | 89.2 | 68.1 | 74.8 |
| noise_amplify (µV) | 72.2 | 203.6 | 60.7 | 65.6 |
| residue_error_mv (agree) | 0.4243 | 0.4082 | 0.2318 | 0.3761 |

The step deck now runs with reltol 1e-5. With it, signoff sim model read settle_error 5.4e-5 at 6 MHz and 0.0109 at 12 MHz at slow_hot, against 1.8e-5 and 0.0099 with 1e-4. At tt it read 1.33e-5 and 0.00255, where the table above has 0.0014 at 12 MHz.

At tt an agree run now takes about 8 minutes (2.4 for the core_ac and step decks, 5.8 for the sweep with the trapezoidal rule) and a model run about 5 minutes, each on one core with the machine shared; the sweep's move from gear to the trapezoidal rule changed the tt figure from 0.4243 to 0.402 mV. The table above is from the earlier gear runs. No mismatch sample has been run through the agree bench, and the model bench's mismatch samples take their parameters from these decks at the sample's seed.

## Effects outside the model

The remaining error of the sweep is an odd function of the residue and stays below 0.43 mV at every corner. At tt and fast_cold it grows beyond a residue of about 0.7 V. At slow_hot it follows the OTA's gain curve, which falls from 5030 at zero swing to 1745 at ±1 V, against the single gain of the model.

In the converter, array B used to hold the previous conversion's last residue while array A sampled the input. On the extracted core that residue moved the next first residue by about -1.07 mV per volt at tt (measured with the stage deck, array B left unreset before the sample). The logic now clears array B in cycle 0, and the stage decks reset both arrays in phase 1 before every sample, so neither the converter, the parameters nor the model carry this term.