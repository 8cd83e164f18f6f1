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

The figures below come from a clean-clone run of `.ci/run` on commit ec04b03 on 26 December 2026
(`signoff run signoff/ormvel.toml` and `signoff run signoff/core.toml` side by side). The core
(both attenuators and the three stages) is drawn by `layout/core.py` and simulated as its C-only
extraction, and the bias and the phase driver are schematics, with ctrl as kit standard cells. The
table was written by `doc/results_table.py` from that run's `values.csv` and `report.json`; its
netlist column repeats what signoff writes there, which says schematic whenever any block of the
deck is a schematic. The column "judged" is the figure that the sign-off holds to the limit (the
worst value, or the sigma of the samples for `offset_sigma`), and "margin" its distance from the
limit. The ripple row gives the range over its 30 samples at tt.

| row | limit | judged | margin | netlist | tt fast | tt low-power | ss_cold fast | ss_cold low-power | ff_hot fast | ff_hot low-power |
|---|---|---|---|---|---|---|---|---|---|---|
| track_tt | at most 20 mV | 9.388 | 10.61 mV | schematic | 9.388 | 4.226 |  |  |  |  |
| track | at most 20 mV | 14.3 | 5.696 mV | schematic | 9.388 | 4.226 | 9.001 | 5.095 | 14.3 | 4.887 |
| follower_error | at most 20 mV | 2.124 | 17.88 mV | schematic | 1.355 | 1.266 | 1.262 | 1.279 | 2.124 | 1.756 |
| rail_gap | at most 80 mV | 13.68 | 66.32 mV | schematic | 11.74 | 5.782 | 11.91 | 6.39 | 13.68 | 7.133 |
| offset_sigma | at most 10 mV | 4.511 | 5.489 mV | schematic | 4.511 (sigma, 30 samples) | 4.293 (sigma, 30 samples) |  |  |  |  |
| ripple | at most 2 mV | 0.8999 | 1.1 mV | schematic | 0.0546 to 0.8999 (30 samples) |  |  |  |  |  |
| phase_margin | at least 55 deg | 68.66 | 13.66 deg | schematic | 76.32 | 72.12 | 72.19 | 75.34 | 72.41 | 68.66 |
| settle_fast | at most 2 us | 0.879 | 1.121 us | schematic | 0.879 |  | 0.8733 |  | 0.6934 |  |
| settle_lp | at most 20 us | 6.258 | 13.74 us | schematic |  | 2.675 |  | 6.258 |  | 2.558 |
| idd_fast | at most 160 uA | 74.26 | 85.74 uA | schematic | 74.26 |  |  |  |  |  |
| idd_lp | at most 35 uA | 22.01 | 12.99 uA | schematic |  | 22.01 |  |  |  |  |
| startup | at most 20 us | 8.585 | 11.41 us | schematic | 8.315 | 8.095 | 8.585 | 8.255 | 8.01 | 7.8 |
| thd (stretch) | at most -60 dBc | -51.22 | -8.78 dBc | schematic | -51.22 |  |  |  |  |  |
| noise (stretch) | at most 150 uV | 93.27 | 56.73 uV | schematic | 83.72 | 86.61 | 85.8 | 93.27 | 89.1 | 87.68 |
| phase_gg_gap | at least 2 ns | 4.534 | 2.534 ns | schematic | 4.956 | 4.96 | 6.268 | 6.27 | 4.534 | 4.54 |
| phase_rpa_gap | at least 1 ns | 1.654 | 0.654 ns | schematic | 1.888 | 1.89 | 2.483 | 2.48 | 1.654 | 1.66 |
| phase_d_margin | at least 1 ns | 1.977 | 0.977 ns | schematic | 2.132 | 2.13 | 2.572 | 2.58 | 1.977 | 1.98 |
| phase_hold | at least 25 ns | 28.77 | 3.77 ns | schematic | 40.62 | 131.5 | 56.82 | 186.9 | 28.77 | 89.87 |

`signoff/core.toml` ended SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck,
an LVS match of 88 devices and 25 ports, C-only extraction (3925 fF of wiring), the planted layout
fault caught by DRC, and the loop margin on the core alone met at every corner (68.7 deg worst, at
ff_hot in low-power mode). The core measures 995 um by 189 um (0.188 mm2). `make rules` found no
LU.b or wide-metal spacing fault on it.

The run took 26 min 51 s on 8 cores with 9,815 s of user CPU and 18 s of system CPU, under the
budget of 30 minutes and 10,000 s, and no simulation stopped. Summed ngspice time per bench (each
run's wall time on one thread, from its folder) in `signoff/ormvel.toml`, before this issue's
changes (clean-clone run of commit 7654755) and in this run; `signoff/core.toml` added 86 s of
loop runs beside it:

| bench | runs | before (s) | now (s) |
|---|---|---|---|
| ripple | 30 | 4,515 | 2,453 |
| offset | 60 | 4,294 | 1,962 |
| ramp | 6 | 3,002 | 1,682 |
| settle | 6 | 2,424 | 1,335 |
| follow | 6 | 1,482 | 838 |
| swing | 6 | 1,289 | 693 |
| thd | 1 | 682 | 371 |
| phase_timing | 6 | 326 | 279 |
| supply | 2 | 152 | 64 |
| loop, noise, startup, the fault | 24 | 66 | 60 |
| all | | 18,233 | 9,738 |

The benches note (`doc/notes/benches.md`) gives the pairs of runs behind each cut: trtol=50 with
KLU and with breakpoints for 2 ns after each clock edge, in place of the default trtol at
reltol=1e-4 (`phase_timing` at trtol=20), a warm-up of 12 fast periods (10 for offset and supply,
14 for ripple) and 4 low-power ones, a 10 ns step limit in fast mode, a 57 us THD run, and a ramp
that stops where its window closes. The first clean-clone run of these changes (commit bc6a9ab,
9,869 s, 27 min 15 s) failed the ripple row: its four pairs began at period 10.25, before sample 4
had settled at 0.1 V (2.11 mV). The next (commit 1254384, trtol=70, 9,637 s) passed, but two runs
of `make crossings` on that commit stopped with "timestep too small", so trtol went to 50.

Missed, or not built yet, and on the pending list (`signoff/pending`):

- The stretch row thd is missed (-51.2 dBc at tt in fast mode against -60 dBc) and gates nothing. The
  noise row is met (93.3 uV at worst against 150 uV), an estimate from `.noise`.
- Not built yet: the real-number model and its bench, READY, the logic bench, reset test and
  OpenROAD flow of ctrl, the model's circuit fault, the logic fault and the datasheet.

Figures printed beside the judged ones, from the logs of the same run:

| figure | fast mode | low-power mode |
|---|---|---|
| loop crossover at OUT = 0.1 V, VDD/2, VDD - 0.1 V, tt | 1.30, 2.36, 2.74 MHz | 0.29, 0.35, 0.55 MHz |
| loop DC gain at the same levels, tt | 64.1, 70.0, 71.6 dB | 62.3, 65.4, 71.0 dB |
| phase margin at the same levels, tt | 97.3, 79.7, 76.3 deg | 89.1, 80.5, 72.1 deg |
| OUT - VSRC at the loop bench's operating point, tt | -0.91, -1.16, -1.32 mV | -0.76, -1.08, -1.23 mV |
| largest OUT move about its final value over the last two periods of a settled level (`edge_mv`), tt, ss_cold, ff_hot | 0.47, 0.45, 0.58 mV | 0.47, 0.46, 0.51 mV |
| mean current into the INP pin at VSRC = 0.1 V, 0.3 V, VDD/2, VDD - 0.3 V, VDD - 0.1 V, tt (negative: out of the pin) | -4.66, -3.74, -2.42, -1.21, -0.40 uA | -0.46, -0.37, -0.24, -0.12, -0.04 uA |
| peak OUT move around the pre-charges, 30 samples, VSRC at 0.1 V | 0.45 to 0.48 mV | not run |
| peak move of the INP pin in the same runs (`pin_dip_mv`) | 336 to 341 mV | not run |
| bias start-up, ramped copy and zero-current copy, tt | 8.32 us, 0.33 us | 8.10 us, 0.88 us |
| hold of the active path around each pre-charge, tt | 40.6 ns | 131.5 ns |
| kT/C sampling noise of the attenuators, estimate, 0.5 Hz to 10 kHz | 12.9 uV | 40.7 uV |

The G step at the rising clock edge fell from 40.6 mV to 3.2 mV at tt and from 47.8 mV to 3.5 mV at
ff_hot with VSRC at VDD - 0.1 V (scratch runs on the schematic, amplifier note). The offset split by
device, the noise sources, the clock-edge excursions and the crossings are in
`doc/notes/amplifier.md`, `doc/notes/layout.md` and `doc/notes/crossings.md`. The samples of the
same seeds came out differently once the extracted netlist had changed (ripple of sample 1:
1.24 mV on commit 7654755, 0.38 mV here). The offset sigma read 3.81 and 3.72 mV on commit 7654755
and 4.51 and 4.29 mV here, against a budget of 4 mV and a limit of 10 mV; 30 samples estimate a
sigma to about 13%.

![Ramp at tt in both modes](doc/ramp_tt.png)

The plot (`doc/ramp_tt.png`) was drawn by `benches/plot_ramp.py` from the ramp runs at tt of the
same run. The green band is the window in which the error is judged.

## Input source

Each attenuator path leaves reset with A at VDD and is then pre-charged from INP, so every
pre-charge moves about C1 C2 / (C1 + C2) (VDD - VIN) of charge through the pin, for both
attenuators. A mean current of 4.6 uA flows out of the pin at 0.1 V in fast mode at tt (0.46 uA in
low-power mode), falling to 0.4 uA at VDD - 0.1 V, and each pre-charge kicks the pin by a few
hundred millivolts. The kick must die away within the hold around the pre-charge (27.5 ns at the
shortest, ff at 1.08 V and 70 C). The follower error therefore depends on the source's time
constant as well as its resistance. `make source-sweep` on commit 1254384 (follow at ff_hot in fast
mode, 1 kohm, trtol=70 as the benches then ran) gave:

| pin capacitance | time constant | follower error |
|---|---|---|
| 2 pF | 2 ns | 2.13 mV |
| 20 pF | 20 ns | 1.99 mV |
| 200 pF | 200 ns | 3.28 mV |
| 500 pF | 500 ns | 13.5 mV |
| 1 nF | 1 us | 62.9 mV, over the 20 mV limit |

The rows hold up to a source time constant of 500 ns in that run. At 500 ns and above the pin
itself no longer settles within the bench's 3 us level, which makes up part of the error.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (the kit under `PDK_ROOT`,
ngspice 45, xschem, Yosys, KLayout, Icarus Verilog, Verilator, OpenROAD with its flow scripts in
`FLOW_HOME` and `signoff` on the path):

```
make ramp-plot    # the whole buffer follows a 0 V to VDD ramp at tt in both modes; plot in build/ramp_tt.png
make test         # the tests of the project's own scripts
```

`make` alone netlists the schematics, synthesises ctrl and draws the core into `build/`. `make rules`
measures LU.b and the wide-metal spacing on the drawn core, and `make signoff` runs the whole
sign-off, as CI does through `.ci/run`. Longer runs stay outside CI: `make crossings` writes
`doc/notes/crossings.md`, `make source-sweep` runs the follower bench at ff_hot with a growing pin
capacitance, `make mode-change` changes FAST and the clock while the buffer runs, and `make
model-thd` runs the fitted model on the THD input for a long record and a spectrum. `make
doc-plots` draws the datasheet's curves from a sign-off run.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at the
corners of `signoff/ormvel.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
While a row is unmet or a part is not built, it stands in `signoff/pending` with its reason, and
the run ends SIGNOFF OPEN. `signoff/ormvel.toml` holds every row of the specification, with the
drawn core extracted (C only), the model bench, ctrl's logic bench and reset test and its OpenROAD
flow. `signoff/core.toml` holds the drawn core alone, with DRC, LVS, extraction and its loop margin.
CI runs both side by side.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | `ormvel_core.spice` (both attenuators and the three stages) and `ormvel.spice` (the whole buffer), hand-written |
| `layout/` | `core.py` (draws `ormvel_core` with the kit's PCells), `rules.py` (LU.b and wide-metal spacing), `plot.py` |
| `rtl/` | `ormvel_ctrl.sv`, its Yosys script and the script that writes its SPICE netlist |
| `model/` | the real-number model `ormvel_model.sv`, its harness and runner, the fit, the block and step decks and the model bench |
| `flow/` | the OpenROAD flow configuration, SDC and slack script of ctrl, and the `flow` bench |
| `benches/` | one ngspice deck a figure, the shared front ends, the waveform measurements, the logic testbench, the mode change and the crossings |
| `signoff/` | the locked limits, both configurations and the pending list |
| `tests/` | pytest of the scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes of each block and of the model, the crossings, plots and the scripts that write the tables and the curves |

## Ports

| port | direction | function |
|---|---|---|
| INP | in | signal, 0 V to VDD |
| OUT | out | buffered signal into 10 kohm to VDD/2 with 10 pF |
| CLK | in | 2 MHz in fast mode, 200 kHz in low-power mode |
| FAST | in | 1 for fast mode, 0 for low-power mode |
| RST_N | in | logic reset, low active |
| READY | out | high once OUT has settled after reset or a mode change (seven clock periods) |
| VDD, VSS | supply | 1.08 V to 1.32 V |
