# Crossings

Each block's shortest bench was run once at each crossing below, with the core extracted and the
bias and phase driver as schematics, by `make crossings` on commit ec04b03. A figure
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
| follower_error | at most 20 | 1.291 | 1.712 | 2.168 | 1.219 | 2.114 | 1.354 | 1.415 |
| rail_gap | at most 80 | 9.321 | 14.92 | 13.55 | 9.376 | 17.82 | 11.04 | 12.08 |
| phase_margin | at least 55 | 57.99 | 80.92 | 75.03 | 67.76 | 80.11 | 78.42 | 76.97 |
| startup | at most 20 | 8.635 | 8.45 | 8.145 | 8.17 | 7.97 | 8.385 | 8.405 |
| phase_gg_gap | at least 2 | 6.261 | 7.28 | 5.777 | 3.789 | 4.539 | 5.738 | 6.004 |
| phase_rpa_gap | at least 1 | 2.49 | 2.826 | 2.141 | 1.416 | 1.656 | 2.193 | 2.338 |
| phase_d_margin | at least 1 | 2.568 | 3.043 | 2.46 | 1.64 | 1.977 | 2.48 | 2.467 |
| phase_hold | at least 25 | 39.22 | 44.58 | 27.5 | 35.3 | 41.62 | 38.88 | 41.8 |

## Low-power mode

| row | limit | ss_cold_rbcs | ss_hot_low | ff_hot_low | ff_cold_high | ff_hot_rwcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|
| follower_error | at most 20 | 1.296 | 1.745 | 1.921 | 1.029 | 1.783 | 1.366 | 1.317 |
| rail_gap | at most 80 | 5.266 | 7.566 | 7.205 | 5.239 | 8.85 | 5.624 | 5.696 |
| phase_margin | at least 55 | 67.03 | 76.58 | 70.03 | 67.07 | 78.17 | 72.91 | 72.05 |
| startup | at most 20 | 8.335 | 8.2 | 7.89 | 7.99 | 7.765 | 8.16 | 8.155 |
| phase_gg_gap | at least 2 | 6.26 | 7.28 | 5.79 | 3.8 | 4.54 | 5.74 | 6.02 |
| phase_rpa_gap | at least 1 | 2.49 | 2.82 | 2.14 | 1.42 | 1.65 | 2.2 | 2.35 |
| phase_d_margin | at least 1 | 2.56 | 3.05 | 2.45 | 1.64 | 1.97 | 2.48 | 2.47 |
| phase_hold | at least 25 | 127.3 | 142.3 | 87.08 | 114 | 131 | 126.1 | 135 |

## Misses

Every row was met at every crossing.

## History

The text below was added to the tables that `benches/crossings_table.py` wrote; a new
`make crossings` writes the tables alone.

- `make crossings` on commit bda2022 (Cc 2.5 pF, Rc 37 kohm) read a phase margin of 49.3 deg at
  ss_cold_rbcs in fast mode, with OUT at VDD - 0.1 V; every other row was met at every crossing.
  Cc of 3.0 and 3.5 pF gave 56.4 and 61.3 deg on that crossing's extracted loop deck, but with
  3.5 pF the clean-clone run of commit 308b957 failed the ramp rows at the window's opening. Rc of
  53 kohm (from 37) with Cc at 2.5 pF gave 58.0 deg here and raised the worst margin of the three
  corners from 61.5 to 68.7 deg. The amplifier note gives the sweep of Rc.
- The run on commit 1254384 (benches at trtol=70) stopped two of its 70 runs with "timestep too
  small": swing at ss_hot_low in low-power mode and `phase_timing` at ff_hot_low in low-power
  mode, so their rows had no figure. The benches moved to trtol=50 (`phase_timing` to 20), and the
  run on commit ec04b03 above went through with every run.
- The rail gap at ss_hot_low read 59.0 mV in fast mode on commit bda2022, when swing's low level
  began at power-up; with the warm-up before it, it reads 14.9 mV.
- The tables above predate the nested compensation of commit 0b29f29 (Cc 0.5 pF, Cm 0.3 pF;
  amplifier note, Distortion in fast mode) and `make crossings` has not been run since. At the
  crossing that was tightest, `signoff sim benches/crossings.toml loop --corner ss_cold_rbcs --at
  fast=0,1` on commit 0b29f29 (extracted core) read a least margin of 68.9 deg in fast mode (OUT at
  VDD/2; was 57.99) and 77.5 deg in low-power mode (was 67.03). The other crossings and the other
  rows were not rerun.
