# Corner crossings

The sign-off corners pair slow devices with low AVDD and fast devices with high AVDD and cold. The ranges of the converter (AVDD 2.7 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 125 C) and the kit's separate corners for MOS and passives also allow the opposite pairings. Each such pairing is a crossing. Before the corners count as closed, the shortest bench of every block is run once at four crossings, outside CI.

| Crossing | MOS | rppd, cap_cmim | AVDD | DVDD | Temperature | Hardest for |
|---|---|---|---|---|---|---|
| cold_high_avdd | ss | wcs | 3.6 V | 1.08 V | -40 C | up-shifters, whose weakest pull-down fights the strongest pull-up |
| hot_low_avdd | ff | bcs | 2.7 V | 1.32 V | 125 C | OTA gain and headroom, leakage, fast gates against short RC delays |
| slow_passives_fast | ss | bcs | 2.7 V | 1.08 V | 125 C | slow devices with small capacitors and low resistance (kT/C noise, bias from rppd) |
| fast_passives_slow | ff | wcs | 3.6 V | 1.32 V | -40 C | fast loops into the largest capacitors, long RC delays against fast gates |

The design has no HBT, so the hbt corner simply follows the MOS corner. At slow_passives_fast the temperature is the one that is worse for the block. Both temperatures were run there for the OTA, noise, comparator, buffers and clock generator, and every one but the buffers is worse at 125 C (the smallest gap is 2.39 ns at 125 C against 2.69 ns at -40 C). The buffers' smallest margin is 0.5 degrees lower at -40 C, so their row at this crossing is judged at both temperatures. Start-up and settling run at 125 C only, because start-up is slowest hot at the sign-off corners (1.17 us at slow_hot against 1.00 us at slow_cold) and the OTA's loop bandwidth is lower hot (18.8 MHz at 125 C against 26.0 MHz at -40 C at this crossing).

## Running

    make crossings

The target builds the logic and the core layout, then runs `signoff run crossings/crossings.toml --only spec -j 2`. The configuration lies outside signoff/ because CI runs every configuration there. It has the four crossings as corners, the same library, drawn core and SPICE settings as signoff/adc.toml, and rows of its own. Each row is named after its figure and mirrors a row of the specification or of the project with the same bound. One bench at one crossing is repeated with `signoff sim crossings/crossings.toml BENCH --corner NAME`, adding `--at temp=-40` for the cold case of slow_passives_fast.

A complete run is estimated at about an hour on two cores. In one `make crossings` run every bench but settle took 42 minutes, with eight other simulations sharing the machine. settle takes about 12 minutes a run, so its four runs, two at a time, add about 25 minutes. A complete `make crossings` has not been timed yet.

The whole-converter bench adc_dc is not run at the crossings. One run takes about 50 minutes at a slow corner, and the converter's figures at the crossings rest on its block benches.

## Results

The figures below come from runs of this configuration. Every figure but settle's comes from one `make crossings` run on the current layout of the core, and single `signoff sim` runs gave the same figures, except start-up at slow_passives_fast, which read 1.33 us on the previous layout. The settle figures come from `signoff sim` runs on the previous layout of the core (before its arrays were mirrored and its buses shielded), and settle has still to be run on the current one. startup and settle simulate the extracted core (capacitance only, from build/layout/core.gds). ota_ac and noise instantiate the core's cells from their schematics with the extracted wire loads lumped to ground. Every other block is a schematic. The noise figure is an estimate from .noise, and the specification binds it only at the slow corner at 125 C, so it is printed at the other crossings and judged at slow_passives_fast.

| Block | Bench | Figure | Bound | cold_high_avdd | hot_low_avdd | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| OTA | ota_ac | DC gain (dc_gain_db) | at least 60 dB | 81.3 | 69.8 | 68.3 | 81.6 |
| OTA | ota_ac | differential phase margin (diff_pm_deg) | at least 60 deg | 88.3 | 88.2 | 88.6 | 88.0 |
| CMFB | ota_ac | common-mode phase margin (cm_pm_deg) | at least 45 deg | 90.9 | 91.6 | 91.2 | 91.4 |
| bias, CMFB | startup | common mode settled (settle_us) | at most 2 us | 1.17 | 1.17 | 1.17 | 1.17 |
| MDAC | noise | input-referred noise (input_uvrms) | at most 200 uV | 107 | 181 | 178 | 107 |
| comparator | comparator | threshold error (threshold_error_mv) | at most 80 mV | 0.19 | 0.35 | 0.43 | 0.19 |
| VCM, VX, VMID buffers | buffer_ac | smallest phase margin (pm_min_deg) | at least 45 deg | 91.6 | 91.9 | 92.0 (91.5 at -40 C) | 91.5 |
| clock generator, level shifters | phases | smallest gap (gap_min_ns) | at least 1 ns | 3.58 | 1.78 | 2.39 | 2.42 |
| clock generator, level shifters | phases | stuck phases (stuck) | 0 | 0 | 0 | 0 | 0 |
| clock generator, level shifters | phases | misplaced or missing pulses (glitches) | 0 | 0 | 0 | 0 | 0 |
| stage | settle | settling error at 70 ns (error_mv) | at most 0.5 mV | 0.05 | 0.02 | 0.02 | 0.01 |

Every row is met. The settle deck prints the residue to six digits, so its error prints to 0.01 mV, though the reading follows the run's time step by more than that (about 0.09 mV at slow_hot), and the bench lists error_mv in as_printed because the fast-passive crossings settle to that resolution. The settled residue of the 1 V case is 1.012 to 1.016 V at the crossings (1 V ideal). The OTA gain at the two hot crossings (68.3 and 69.8 dB) lies below the 72 dB that the error budget assumes for its gain term, though well above the row. The noise at slow_passives_fast (178 uV) exceeds the budget's 170 uV and stays inside the 200 uV row. Against slow_hot (158 uV) each term of the sum is 10 to 22 % larger, with the bcs capacitors about 10 % smaller.
