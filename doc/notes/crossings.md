# Crossings

Each block's shortest bench was run once at each crossing below, with the core extracted and the
bias and phase driver as schematics, by `make crossings` on commit 1254384. A figure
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
| follower_error | at most 20 | 1.293 | 1.716 | 2.171 | 1.221 | 2.115 | 1.356 | 1.417 |
| rail_gap | at most 80 |  |  |  |  |  |  |  |
| phase_margin | at least 55 | 57.99 | 80.92 | 75.03 | 67.76 | 80.11 | 78.42 | 76.97 |
| startup | at most 20 | 8.635 | 8.45 | 8.145 | 8.17 | 7.97 | 8.385 | 8.405 |
| phase_gg_gap | at least 2 |  |  |  |  |  |  |  |
| phase_rpa_gap | at least 1 |  |  |  |  |  |  |  |
| phase_d_margin | at least 1 |  |  |  |  |  |  |  |
| phase_hold | at least 25 |  |  |  |  |  |  |  |

## Low-power mode

| row | limit | ss_cold_rbcs | ss_hot_low | ff_hot_low | ff_cold_high | ff_hot_rwcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|
| follower_error | at most 20 | 1.296 | 1.745 | 1.921 | 1.029 | 1.783 | 1.366 | 1.317 |
| rail_gap | at most 80 |  |  |  |  |  |  |  |
| phase_margin | at least 55 | 67.03 | 76.58 | 70.03 | 67.07 | 78.17 | 72.91 | 72.05 |
| startup | at most 20 | 8.335 | 8.2 | 7.89 | 7.99 | 7.765 | 8.16 | 8.155 |
| phase_gg_gap | at least 2 |  |  |  |  |  |  |  |
| phase_rpa_gap | at least 1 |  |  |  |  |  |  |  |
| phase_d_margin | at least 1 |  |  |  |  |  |  |  |
| phase_hold | at least 25 |  |  |  |  |  |  |  |

## Misses

- rail_gap ss_cold_rbcs fast=1: no figure
- rail_gap ss_hot_low fast=1: no figure
- rail_gap ff_hot_low fast=1: no figure
- rail_gap ff_cold_high fast=1: no figure
- rail_gap ff_hot_rwcs fast=1: no figure
- rail_gap sf_low fast=1: no figure
- rail_gap fs_low fast=1: no figure
- phase_gg_gap ss_cold_rbcs fast=1: no figure
- phase_gg_gap ss_hot_low fast=1: no figure
- phase_gg_gap ff_hot_low fast=1: no figure
- phase_gg_gap ff_cold_high fast=1: no figure
- phase_gg_gap ff_hot_rwcs fast=1: no figure
- phase_gg_gap sf_low fast=1: no figure
- phase_gg_gap fs_low fast=1: no figure
- phase_rpa_gap ss_cold_rbcs fast=1: no figure
- phase_rpa_gap ss_hot_low fast=1: no figure
- phase_rpa_gap ff_hot_low fast=1: no figure
- phase_rpa_gap ff_cold_high fast=1: no figure
- phase_rpa_gap ff_hot_rwcs fast=1: no figure
- phase_rpa_gap sf_low fast=1: no figure
- phase_rpa_gap fs_low fast=1: no figure
- phase_d_margin ss_cold_rbcs fast=1: no figure
- phase_d_margin ss_hot_low fast=1: no figure
- phase_d_margin ff_hot_low fast=1: no figure
- phase_d_margin ff_cold_high fast=1: no figure
- phase_d_margin ff_hot_rwcs fast=1: no figure
- phase_d_margin sf_low fast=1: no figure
- phase_d_margin fs_low fast=1: no figure
- phase_hold ss_cold_rbcs fast=1: no figure
- phase_hold ss_hot_low fast=1: no figure
- phase_hold ff_hot_low fast=1: no figure
- phase_hold ff_cold_high fast=1: no figure
- phase_hold ff_hot_rwcs fast=1: no figure
- phase_hold sf_low fast=1: no figure
- phase_hold fs_low fast=1: no figure
- rail_gap ss_cold_rbcs fast=0: no figure
- rail_gap ss_hot_low fast=0: no figure
- rail_gap ff_hot_low fast=0: no figure
- rail_gap ff_cold_high fast=0: no figure
- rail_gap ff_hot_rwcs fast=0: no figure
- rail_gap sf_low fast=0: no figure
- rail_gap fs_low fast=0: no figure
- phase_gg_gap ss_cold_rbcs fast=0: no figure
- phase_gg_gap ss_hot_low fast=0: no figure
- phase_gg_gap ff_hot_low fast=0: no figure
- phase_gg_gap ff_cold_high fast=0: no figure
- phase_gg_gap ff_hot_rwcs fast=0: no figure
- phase_gg_gap sf_low fast=0: no figure
- phase_gg_gap fs_low fast=0: no figure
- phase_rpa_gap ss_cold_rbcs fast=0: no figure
- phase_rpa_gap ss_hot_low fast=0: no figure
- phase_rpa_gap ff_hot_low fast=0: no figure
- phase_rpa_gap ff_cold_high fast=0: no figure
- phase_rpa_gap ff_hot_rwcs fast=0: no figure
- phase_rpa_gap sf_low fast=0: no figure
- phase_rpa_gap fs_low fast=0: no figure
- phase_d_margin ss_cold_rbcs fast=0: no figure
- phase_d_margin ss_hot_low fast=0: no figure
- phase_d_margin ff_hot_low fast=0: no figure
- phase_d_margin ff_cold_high fast=0: no figure
- phase_d_margin ff_hot_rwcs fast=0: no figure
- phase_d_margin sf_low fast=0: no figure
- phase_d_margin fs_low fast=0: no figure
- phase_hold ss_cold_rbcs fast=0: no figure
- phase_hold ss_hot_low fast=0: no figure
- phase_hold ff_hot_low fast=0: no figure
- phase_hold ff_cold_high fast=0: no figure
- phase_hold ff_hot_rwcs fast=0: no figure
- phase_hold sf_low fast=0: no figure
- phase_hold fs_low fast=0: no figure
