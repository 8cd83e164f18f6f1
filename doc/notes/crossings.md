# Crossings

Each block's shortest bench was run once at each crossing below, with the core extracted and the
bias and phase driver as schematics, by `make crossings` on commit bda2022 (Cc 2.5 pF). In that
run follow and swing were at reltol=1e-3, the fast-mode warm-up was 10 periods, and swing's low
level began at power-up. A figure that misses its limit is marked with an asterisk. The tables are
those that `benches/crossings_table.py` wrote from that run's `values.csv`; the text under "Misses"
and the last section were added to them, and a new `make crossings` writes the tables alone.

| crossing | conditions |
|---|---|
| ss_cold_rbcs | ss, 1.08 V, 0 C, passives bcs |
| ss_hot_low | ss, 1.08 V, 70 C, passives wcs |
| ff_hot_low | ff, 1.08 V, 70 C, passives bcs |
| ff_cold_high | ff, 1.32 V, 0 C, passives bcs |
| ff_hot_rwcs | ff, 1.32 V, 70 C, passives wcs |
| sf_low | sf, 1.08 V, 27 C, passives typical |
| fs_low | fs, 1.08 V, 27 C, passives typical |

## Fast mode

| row | limit | ss_cold_rbcs | ss_hot_low | ff_hot_low | ff_cold_high | ff_hot_rwcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|
| follower_error | at most 20 | 1.264 | 1.624 | 2.161 | 1.195 | 1.951 | 1.341 | 1.4 |
| rail_gap | at most 80 | 12.98 | 59.01 | 15.99 | 16.4 | 37.99 | 20.1 | 26.76 |
| phase_margin | at least 55 | 49.26 * | 72.13 | 66.48 | 65.59 | 80.54 | 69.62 | 69.23 |
| startup | at most 20 | 8.635 | 8.45 | 8.145 | 8.17 | 7.97 | 8.385 | 8.405 |
| phase_gg_gap | at least 2 | 6.273 | 7.284 | 5.794 | 3.802 | 4.549 | 5.75 | 6.017 |
| phase_rpa_gap | at least 1 | 2.512 | 2.837 | 2.15 | 1.425 | 1.665 | 2.21 | 2.354 |
| phase_d_margin | at least 1 | 2.573 | 3.044 | 2.455 | 1.64 | 1.976 | 2.481 | 2.457 |
| phase_hold | at least 25 | 39.27 | 44.61 | 27.52 | 35.3 | 41.62 | 38.88 | 41.81 |

## Low-power mode

| row | limit | ss_cold_rbcs | ss_hot_low | ff_hot_low | ff_cold_high | ff_hot_rwcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|
| follower_error | at most 20 | 1.292 | 1.741 | 1.919 | 1.024 | 1.777 | 1.362 | 1.313 |
| rail_gap | at most 80 | 5.47 | 8.348 | 7.44 | 6.294 | 9.787 | 6.93 | 6.72 |
| phase_margin | at least 55 | 61.36 | 70.93 | 64.27 | 59.22 | 70.38 | 66.89 | 65.81 |
| startup | at most 20 | 8.335 | 8.2 | 7.89 | 7.99 | 7.765 | 8.16 | 8.155 |
| phase_gg_gap | at least 2 | 6.27 | 7.29 | 5.8 | 3.81 | 4.56 | 5.75 | 6.02 |
| phase_rpa_gap | at least 1 | 2.51 | 2.84 | 2.15 | 1.43 | 1.67 | 2.22 | 2.37 |
| phase_d_margin | at least 1 | 2.58 | 3.05 | 2.45 | 1.64 | 1.98 | 2.48 | 2.46 |
| phase_hold | at least 25 | 127.4 | 142.5 | 87.11 | 114.2 | 131.1 | 126.1 | 135.2 |

## Misses

- phase_margin at ss_cold_rbcs fast=1: 49.26 deg, with OUT at VDD - 0.1 V (55.2 deg at VDD/2 and
  69.6 deg at 0.1 V). It stands on the pending list as `crossing_margin`.

## Attempt with Cc 3.5 pF

From wcs to bcs both Cc and Rc fall by 18%, so the crossover rises by a quarter while the slow
output stage keeps its poles. Scratch runs of the crossing's extracted loop deck gave 49.3, 56.4
and 61.3 deg with Cc of 2.5, 3.0 and 3.5 pF. With 3.5 pF, `make crossings` on commit a0f39c8 met
every margin (61.3 deg worst, at the same crossing), but the clean-clone sign-off run of commit
308b957 then failed `track_tt` (20.7 mV at tt in fast mode) and `track` (35.5 mV at ff_hot), each at
VSRC = 0.1 V, where the ramp's window opens. With 1 uA in the tail the first stage slews Cc at
0.29 V/us, and the loop had not left the lower rail 4 us after the ramp began. Cc went back to
2.5 pF. A larger tail current with Cc scaled with it, or an Rc that follows the passives' corner,
are the candidates for a next attempt.
