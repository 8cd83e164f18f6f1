# Ormvel

Ormvel is a 1.2 V rail-to-rail buffer for the SAR ADC input of a wearable ECG and PPG chip on IHP
SG13G2, built from `sg13_lv` MOS devices, `rppd` resistors and `cap_cmim` capacitors. It runs from
1.08 V to 1.32 V over 0 C to 70 C and drives 10 kohm to mid-supply in parallel with 10 pF. FAST
selects fast mode (2 MHz clock, multiplexed PPG channels) or low-power mode (200 kHz clock, ECG).

An NMOS input pair can't see inputs near ground at this supply, so each amplifier input is fed
through a switched-capacitor based attenuator (SCBA) that divides by 3 and shifts the signal up
toward VDD. Two paths, P and Q, each with C2 = 2 C1, take turns on non-overlapping phases. The loop
closes through an identical attenuator, so the feedback factor is 1/3 and the buffer follows its
input from rail to rail. The technique is the one of the SCBA reference paper (S. V. Gopalaiah,
A. P. Shivaprasad, S. K. Panigrahi), section II.B; the output's floating biases follow its
section II.C, scheme 1.

```
  INP ──► SCBA + (IN = INP, PRE = INP) ── G+ ──┐
                                               ├──► input ── Z1 ──► gain ── K ──► output ──┬──► OUT
  OUT ──► SCBA − (IN = OUT, PRE = INP) ── G− ──┘    folded         CS with        class AB  │
   ▲                                                mirror         Rc and Cc      floating  │
   └────────────────────────────────────────────────────────────────────────────────────────┘
  CLK ───► ctrl ── D ───► phase driver ── r, p, a, g of paths P and Q ──► both SCBAs
  RST_N ─► ctrl
  FAST ──► ctrl ── FASTS ──► bias (beta multiplier, start-up, 4:1 select) ── VBN, VBP, VCP ──► stages
```

## Results

The figures below come from the CI sign-off run of commit 7939efc (`.ci/run`, which calls
`signoff run signoff/ormvel.toml`) on 25 December 2026. Every figure is from the schematic
netlists, since the core is not drawn yet, with ctrl simulated as kit standard cells. The table was
written by `doc/results_table.py` from that run's `values.csv` and `report.json`. The column
"judged" is the figure that the sign-off holds to the limit (the worst value, or the sigma of the
samples for `offset_sigma`). The ripple row gives the range over its 30 samples at tt.

| row | limit | judged | tt fast | tt low-power | ss_cold fast | ss_cold low-power | ff_hot fast | ff_hot low-power |
|---|---|---|---|---|---|---|---|---|
| track_tt | at most 20 mV | 6.054 | 6.054 | 3.105 |  |  |  |  |
| track | at most 20 mV | 8.072 | 6.054 | 3.105 | 8.072 | 3.261 | 6.504 | 3.823 |
| follower_error | at most 20 mV | 2.233 | 1.51 | 1.304 | 1.411 | 1.288 | 2.233 | 1.809 |
| rail_gap | at most 80 mV | 22.16 | 18.46 | 6.491 | 22.16 | 6.168 | 15.75 | 7.641 |
| offset_sigma | at most 10 mV | 8.152 | 8.152 (sigma, 30 samples) | 7.497 (sigma, 30 samples) |  |  |  |  |
| ripple | at most 2 mV | 1.218 | 0.0696 to 1.218 (30 samples) |  |  |  |  |  |
| phase_margin | at least 55 deg | 68.63 | 79.52 | 70.66 | 71.64 | 73.01 | 78.25 | 68.63 |
| settle_fast | at most 2 us | 3.637 | 0.6397 |  | 0.7005 |  | 3.637 |  |
| settle_lp | at most 20 us | 3.021 |  | 2.35 |  | 3.021 |  | 2.252 |
| idd_fast | at most 160 uA | 69.94 | 69.94 |  |  |  |  |  |
| idd_lp | at most 35 uA | 21.65 |  | 21.65 |  |  |  |  |
| startup | at most 20 us | 8.585 | 8.315 | 8.095 | 8.585 | 8.255 | 8.01 | 7.8 |
| thd (stretch) | at most -60 dBc | -52.97 | -52.97 |  |  |  |  |  |
| noise (stretch) | at most 150 uV | 158.2 | 150.1 | 146.4 | 151.8 | 154.8 | 158.2 | 147.8 |
| phase_gg_gap | at least 2 ns | 4.54 | 4.956 | 4.96 | 6.257 | 6.26 | 4.54 | 4.55 |
| phase_rpa_gap | at least 1 ns | 1.66 | 1.899 | 1.9 | 2.512 | 2.51 | 1.665 | 1.66 |
| phase_d_margin | at least 1 ns | 1.975 | 2.13 | 2.13 | 2.575 | 2.58 | 1.975 | 1.98 |
| phase_hold | at least 25 ns | 29.2 | 40.87 | 132.5 | 57.07 | 187.8 | 29.2 | 92.75 |

Missed, or not built yet, and on the pending list (`signoff/pending`):

- `settle_fast` is missed at ff_hot: 3.64 us against 2 us (0.64 us at tt, 0.70 us at ss_cold).
  At VDD - 0.1 V the clock edges move OUT by +2.5 mV and -1.8 mV around its mean every period, so
  OUT never stays inside the 2 mV band.
- The stretch rows are printed and gate nothing. THD is -52.97 dBc at tt in fast mode against a goal of -60 dBc, and
  the noise estimate reaches 158.2 uV at ff_hot in fast mode against 150 uV.
- Not built yet: the drawn and extracted core with its own configuration (the rows specified on
  the extracted core run on the schematic until then), the real-number model and its bench, READY,
  the logic bench, reset test and OpenROAD flow of ctrl, the four planted faults and the datasheet.

Figures printed beside the judged ones, from the logs of the same run, at tt:

| figure | fast mode | low-power mode |
|---|---|---|
| loop crossover at OUT = 0.1 V, VDD/2, VDD - 0.1 V | 1.38, 2.18, 2.45 MHz | 0.37, 0.44, 0.65 MHz |
| loop gain-bandwidth at the same levels | 4.1, 6.5, 7.3 MHz | 1.1, 1.3, 1.9 MHz |
| loop DC gain at the same levels | 63.2, 69.2, 70.8 dB | 62.0, 65.2, 70.8 dB |
| phase margin at the same levels | 90.5, 79.5, 79.6 deg | 89.1, 79.1, 70.7 deg |
| OUT - VSRC at the loop bench's operating point | -0.93, -1.22, -1.41 mV | -0.76, -1.10, -1.26 mV |
| supply current at the loop bench's operating point (load included) | 37.9, 65.5, 96.5 uA | 9.9, 21.2, 54.1 uA |
| bias current of the probe unit on VBN (loop bench) | 1.18 uA | 0.35 uA |
| peak OUT glitch around the pre-charges, 30 samples, VSRC at 0.1 V | 0.66 to 0.96 mV | not run |
| peak dip at the INP pin in the same runs | 374 to 380 mV | not run |
| bias start-up, ramped copy and zero-current copy | 8.32 us, 0.33 us | 8.10 us, 0.88 us |
| rising CLK to D, to the first phase, margin | 0.24, 2.37, 2.13 ns | 0.24, 2.37, 2.13 ns |
| hold of the active path around each pre-charge | 40.9 ns | 132.5 ns |
| kT/C sampling noise of the attenuators, estimate, 0.5 Hz to 10 kHz | 12.9 uV | 40.7 uV |

![Ramp at tt in both modes](doc/ramp_tt.png)

The plot (`doc/ramp_tt.png`) was drawn by `benches/plot_ramp.py` from the ramp runs at tt of the
same CI run. The green band is the window in which the error is judged.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (the kit under `PDK_ROOT`,
ngspice 45, xschem, Yosys, KLayout and `signoff` on the path):

```
make ramp-plot    # the whole buffer follows a 0 V to VDD ramp at tt in both modes; plot in build/ramp_tt.png
make test         # the tests of the project's own scripts
```

`make` alone netlists the schematics, synthesises ctrl and draws the core into `build/`. `make rules`
measures LU.b and the wide-metal spacing on the drawn core, and `make signoff` runs the whole
sign-off, as CI does through `.ci/run`. Two longer runs stay outside CI: `make crossings` writes
`doc/notes/crossings.md`, and `make source-sweep` runs the follower bench at ff_hot with a growing
pin capacitance.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at the
corners of `signoff/ormvel.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
While a row is unmet or a part is not built, it stands in `signoff/pending` with its reason, and
the run ends SIGNOFF OPEN. `signoff/ormvel.toml` holds every row of the specification, with the
drawn core extracted (C only). `signoff/core.toml` holds the drawn core alone, with DRC, LVS,
extraction and its loop margin. CI runs both side by side.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | `ormvel_core.spice` (both attenuators and the three stages) and `ormvel.spice` (the whole buffer), hand-written |
| `layout/` | `core.py` (draws `ormvel_core` with the kit's PCells), `rules.py` (LU.b and wide-metal spacing), `plot.py` |
| `rtl/` | `ormvel_ctrl.sv`, its Yosys script and the script that writes its SPICE netlist |
| `benches/` | one ngspice deck a figure, the shared front ends, the waveform measurements and the crossings |
| `signoff/` | the locked limits, both configurations and the pending list |
| `tests/` | pytest of the scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes of each block, the crossings, plots and the script that writes the table of results |

## Ports

| port | direction | function |
|---|---|---|
| INP | in | signal, 0 V to VDD |
| OUT | out | buffered signal into 10 kohm to VDD/2 with 10 pF |
| CLK | in | 2 MHz in fast mode, 200 kHz in low-power mode |
| FAST | in | 1 for fast mode, 0 for low-power mode |
| RST_N | in | logic reset, low active |
| READY | out | not built yet, held low |
| VDD, VSS | supply | 1.08 V to 1.32 V |
