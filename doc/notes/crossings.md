# Crossings

Each block's shortest bench was run once at each crossing below, with the core extracted and the
bias and phase driver as schematics, by `make crossings` on commit 15873d3. A figure
that misses its limit is marked with an asterisk. An empty cell is a run that printed no figure.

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
| follower_error | at most 20 |  |  |  |  |  |  |  |
| rail_gap | at most 80 | 10.95 | 18.06 | 16.81 | 11.03 | 21.88 | 13.11 | 14.47 |
| phase_margin | at least 55 | 61.31 | 83.4 | 78.21 | 76.8 | 91.6 | 80.88 | 80.77 |
| startup | at most 20 | 8.635 | 8.45 | 8.145 | 8.17 | 7.97 | 8.385 | 8.405 |
| phase_gg_gap | at least 2 | 6.273 | 7.284 | 5.794 | 3.802 | 4.549 | 5.75 | 6.017 |
| phase_rpa_gap | at least 1 | 2.512 | 2.837 | 2.15 | 1.425 | 1.665 | 2.21 | 2.354 |
| phase_d_margin | at least 1 | 2.573 | 3.044 | 2.455 | 1.64 | 1.976 | 2.481 | 2.457 |
| phase_hold | at least 25 | 39.27 | 44.61 | 27.52 | 35.3 | 41.62 | 38.88 | 41.81 |

## Low-power mode

| row | limit | ss_cold_rbcs | ss_hot_low | ff_hot_low | ff_cold_high | ff_hot_rwcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|
| follower_error | at most 20 |  |  |  |  |  |  |  |
| rail_gap | at most 80 | 5.768 | 9.47 | 7.821 | 5.752 | 10.49 | 6.853 | 7.337 |
| phase_margin | at least 55 | 68.16 | 76.45 | 70.98 | 66.86 | 76.75 | 73.08 | 72.24 |
| startup | at most 20 | 8.335 | 8.2 | 7.89 | 7.99 | 7.765 | 8.16 | 8.155 |
| phase_gg_gap | at least 2 | 6.27 | 7.29 | 5.8 | 3.81 | 4.56 | 5.75 | 6.02 |
| phase_rpa_gap | at least 1 | 2.51 | 2.84 | 2.15 | 1.43 | 1.67 | 2.22 | 2.37 |
| phase_d_margin | at least 1 | 2.58 | 3.05 | 2.45 | 1.64 | 1.98 | 2.48 | 2.46 |
| phase_hold | at least 25 | 127.4 | 142.5 | 87.11 | 114.2 | 131.1 | 126.1 | 135.2 |

## Misses

- follower_error ss_cold_rbcs fast=1: no figure
- follower_error ss_hot_low fast=1: no figure
- follower_error ff_hot_low fast=1: no figure
- follower_error ff_cold_high fast=1: no figure
- follower_error ff_hot_rwcs fast=1: no figure
- follower_error sf_low fast=1: no figure
- follower_error fs_low fast=1: no figure
- follower_error ss_cold_rbcs fast=0: no figure
- follower_error ss_hot_low fast=0: no figure
- follower_error ff_hot_low fast=0: no figure
- follower_error ff_cold_high fast=0: no figure
- follower_error ff_hot_rwcs fast=0: no figure
- follower_error sf_low fast=0: no figure
- follower_error fs_low fast=0: no figure
