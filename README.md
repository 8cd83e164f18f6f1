# Ormvel

Ormvel is a 1.2 V rail-to-rail buffer for the SAR ADC input of a wearable ECG and PPG chip on IHP
SG13G2, built from `sg13_lv` MOS devices, `rppd` resistors and `cap_cmim` capacitors. It runs from
1.08 V to 1.32 V over 0 C to 70 C and drives 10 kohm to mid-supply in parallel with 10 pF. FAST
selects fast mode (2 MHz clock, multiplexed PPG channels). With FAST low, SLOW selects low-power mode
(200 kHz clock, ECG) or micro-power mode (50 kHz clock, ECG-only parts, under 8 uA).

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
  RST_N ─► ctrl ── READY
  FAST ──► ctrl ── FASTS, MICRO ──► bias (beta multiplier, start-up, 16:4:1 select) ── VBN, VBP, VCP ──► stages
  SLOW ──►  ▲                       FASTS, MICRO ──► output stage segments               │
            └──── BIAS_GOOD ◄── bias-good detector (VBP copy against VBN copy) ◄─────────────┘
```

## Results

The figures below come from a clean-clone run of `.ci/run` on commit 402af2e on 26 December 2026
(`signoff run signoff/ormvel.toml` and `signoff run signoff/core.toml` side by side). The core
ended SIGNOFF PASS and the whole buffer SIGNOFF OPEN: every row was met, and the one open item is the planted fault entry `bias_reference_width`, a listed miss in `signoff/pending` (below); `.ci/run` exited 0. The core (both attenuators and the three stages) is drawn by `layout/core.py`
and simulated as its C-only extraction; the bias, the bias-good detector and the phase driver are
schematics. ctrl runs as its Yosys netlist in Icarus through ngspice's d_cosim, behind bridges and
kit buffers, in every whole-buffer bench (ramp, follow, swing, offset, ripple, settle, thd, ready
and the model bench's steps) except supply, which runs it as the kit cells' transistors so that its
current is counted; the `.ac` and `.noise` benches leave it out. The table was written by
`doc/results_table.py` from that run's `values.csv` and `report.json`; its netlist column repeats
what signoff writes there, which says schematic whenever any block of the deck is a schematic and
configured for the command benches. The column "judged" is the figure that the sign-off holds to
the limit (the worst value, or the sigma of the samples for `offset_sigma`), and "margin" its
distance from the limit. The ripple row gives the range over its 30 samples at tt. The rows of the
model, the logic, the flow and READY have no mode.

| row | limit | judged | margin | netlist | tt fast | tt low-power | tt micro-power | tt no mode | ss_cold fast | ss_cold low-power | ss_cold micro-power | ss_cold no mode | ff_hot fast | ff_hot low-power | ff_hot micro-power | ff_hot no mode |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| track_tt | at most 20 mV | 4.046 | 15.95 mV | schematic | 4.046 | 2.847 |  |  |  |  |  |  |  |  |  |  |
| track | at most 20 mV | 5.399 | 14.6 mV | schematic | 4.046 | 2.847 |  |  | 4.982 | 3.257 |  |  | 5.399 | 3.296 |  |  |
| follower_error | at most 20 mV | 2.155 | 17.84 mV | schematic | 1.362 | 1.269 |  |  | 1.273 | 1.307 |  |  | 2.155 | 1.758 |  |  |
| rail_gap | at most 80 mV | 7.169 | 72.83 mV | schematic | 5.235 | 4.397 |  |  | 5.583 | 3.43 |  |  | 7.169 | 6.805 |  |  |
| offset_sigma | at most 10 mV | 4.23 | 5.77 mV | schematic | 4.23 (sigma, 30 samples) | 4.069 (sigma, 30 samples) |  |  |  |  |  |  |  |  |  |  |
| ripple | at most 2 mV | 1.191 | 0.8088 mV | schematic | 0.1156 to 1.191 (30 samples) |  |  |  |  |  |  |  |  |  |  |  |
| phase_margin | at least 55 deg | 77.86 | 22.86 deg | schematic | 84.19 | 83.23 |  |  | 77.86 | 81.46 |  |  | 83.31 | 82.64 |  |  |
| settle_fast | at most 2 us | 0.7518 | 1.248 us | schematic | 0.7066 |  |  |  | 0.7518 |  |  |  | 0.7212 |  |  |  |
| settle_lp | at most 20 us | 2.134 | 17.87 us | schematic |  | 1.574 |  |  |  | 2.134 |  |  |  | 1.281 |  |  |
| idd_fast | at most 160 uA | 75.34 | 84.66 uA | schematic | 75.34 |  |  |  |  |  |  |  |  |  |  |  |
| idd_lp | at most 35 uA | 22.04 | 12.96 uA | schematic |  | 22.04 |  |  |  |  |  |  |  |  |  |  |
| startup | at most 20 us | 8.58 | 11.42 us | schematic | 8.31 | 8.09 |  |  | 8.58 | 8.275 |  |  | 8.005 | 7.795 |  |  |
| model_settle | at most 15 % | 2.01 | 12.99 % | configured |  |  |  | 1.36 |  |  |  | 2.01 |  |  |  | 1.42 |
| logic_bench | at most 0 count | 0 | 0 count | configured |  |  |  | 0 |  |  |  |  |  |  |  |  |
| logic_reset | at most 0 count | 0 | 0 count | configured |  |  |  | 0 |  |  |  |  |  |  |  |  |
| flow_route | at most 0 count | 0 | 0 count | configured |  |  |  | 0 |  |  |  |  |  |  |  |  |
| slack_slow | at least 0 ns | 0.3026 | 0.3026 ns | configured |  |  |  | 0.3026 |  |  |  |  |  |  |  |  |
| slack_fast | at least 0 ns | 0.1271 | 0.1271 ns | configured |  |  |  | 0.1271 |  |  |  |  |  |  |  |  |
| thd (stretch) | at most -60 dBc | -63.12 | 3.12 dBc | schematic | -63.12 |  |  |  |  |  |  |  |  |  |  |  |
| noise (stretch) | at most 150 uV | 92.97 | 57.03 uV | schematic | 83.68 | 86.25 |  |  | 85.77 | 92.97 |  |  | 89.06 | 87.36 |  |  |
| phase_gg_gap | at least 2 ns | 4.535 | 2.535 ns | schematic | 4.96 | 4.96 |  |  | 6.257 | 6.26 |  |  | 4.535 | 4.54 |  |  |
| phase_rpa_gap | at least 1 ns | 1.655 | 0.655 ns | schematic | 1.89 | 1.89 |  |  | 2.488 | 2.48 |  |  | 1.655 | 1.66 |  |  |
| phase_d_margin | at least 1 ns | 1.98 | 0.98 ns | schematic | 2.132 | 2.13 |  |  | 2.576 | 2.58 |  |  | 1.98 | 1.98 |  |  |
| phase_hold | at least 25 ns | 28.78 | 3.779 ns | schematic | 40.53 | 131.5 |  |  | 56.67 | 186.5 |  |  | 28.78 | 90.15 |  |  |
| ready | at most 2 mV | 0.5315 | 1.469 mV | schematic |  |  |  | 0.5315 |  |  |  | 0.4857 |  |  |  | 0.4606 |
| ready_margin | at least 2 periods | 4.717 | 2.717 periods | schematic |  |  |  | 4.895 |  |  |  | 4.717 |  |  |  | 5.43 |
| phase_margin_micro | at least 55 deg | 80.8 | 25.8 deg | schematic |  |  | 81.06 |  |  |  | 81.87 |  |  |  | 80.8 |  |
| startup_micro | at most 20 us | 9.125 | 10.88 us | schematic |  |  | 8.205 |  |  |  | 9.125 |  |  |  | 7.66 |  |
| phase_gg_gap_micro | at least 2 ns | 4.5 | 2.5 ns | schematic |  |  | 4.97 |  |  |  | 6.2 |  |  |  | 4.5 |  |
| phase_rpa_gap_micro | at least 1 ns | 1.6 | 0.6 ns | schematic |  |  | 1.9 |  |  |  | 2.5 |  |  |  | 1.6 |  |
| phase_d_margin_micro | at least 1 ns | 1.98 | 0.98 ns | schematic |  |  | 2.13 |  |  |  | 2.58 |  |  |  | 1.98 |  |
| phase_hold_micro | at least 25 ns | 302.6 | 277.6 ns | schematic |  |  | 479.9 |  |  |  | 691.1 |  |  |  | 302.6 |  |
| follower_error_micro | at most 20 mV | 4.044 | 15.96 mV | schematic |  |  |  |  |  |  |  |  |  |  | 4.044 |  |
| rail_gap_micro | at most 80 mV | 12 | 68 mV | schematic |  |  |  |  |  |  |  |  |  |  | 12 |  |
| settle_micro | at most 80 us | 8.889 | 71.11 us | schematic |  |  |  |  |  |  | 8.889 |  |  |  |  |  |
| track_micro | at most 20 mV | 2.93 | 17.07 mV | schematic |  |  | 2.93 |  |  |  |  |  |  |  |  |  |
| idd_micro | at most 10 uA | 7.656 | 2.344 uA | schematic |  |  | 7.656 |  |  |  |  |  |  |  |  |  |
| ready_micro | at most 2 mV | 0.6534 | 1.347 mV | schematic |  |  |  | 0.5309 |  |  |  | 0.4857 |  |  |  | 0.6534 |
| ready_margin_micro | at least 2 periods | 3.669 | 1.669 periods | schematic |  |  |  | 3.9 |  |  |  | 3.669 |  |  |  | 4.373 |
| noise_micro (stretch) | at most 150 uV | 140.5 | 9.509 uV | schematic |  |  | 129.9 |  |  |  | 140.5 |  |  |  | 125.4 |  |

`ready` and `ready_margin` are the project's own rows: the largest distance of OUT from its
settled value while READY is high, after a power-up with RST_N released as the supply reaches full
value and after a change from low-power to fast mode with the clock, and the periods by which READY
follows OUT's settling. The datasheet (`doc/datasheet.md`) gives every figure with its minimum,
typical and maximum, and the curves. `model_settle` compares each step of the real-number model
with the same step of the transistors on settle's 0.1 V to 0.3 V pair, in Verilator and Icarus
alike; the low-power pair read 9.39, 6.93 and 5.53% and the micro-power pair 8.58, 7.05 and 12.23% at tt, ss_cold and
ff_hot beside it (model note). `logic_bench` and `logic_reset` come from `benches/logic_tb.sv` on
ctrl's RTL in Icarus and Verilator and on its Yosys netlist in Icarus, all with the model, and the three flow rows from ctrl
through the stock OpenROAD flow at the slow and fast corners with a 5% derate (ctrl note). Five of
the six planted fault entries were caught: the bias without its start-up device fails `startup`,
its VBN reference diode drawn a quarter wide fails `model_settle` (its fast step never settles,
which the bench reads as 100%), a one-stage synchroniser and a count one period short fail
`logic_bench`, and a track spacing cut in the core's layout fails DRC. The sixth is a listed miss:
the same bias patch no longer fails `phase_margin`, which holds 61.1 deg with it since the nested
compensation (amplifier note), so `bias_reference_width` stands in `signoff/pending`.

`signoff/core.toml` ended SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck,
an LVS match, C-only extraction, the planted layout fault caught by DRC, and the loop margin on the
core alone met at every corner and at all five output levels. The core measures 1133 um by 190 um
(0.215 mm2). `make rules` found no LU.b or wide-metal spacing fault on it.

The run took 40 min 31 s on 8 cores with 13,491 s of user CPU and 157 s of system CPU. The CPU
reference run (`cpu-reference/run.sh` of the shared folder) read between 13.60 and 16.74 s in
twelve readings on the same machine the same day, 15.70 s on average, so the run cost about 859
reference units of user CPU (806 to 992 over the single readings), over the budget of 500 that
holds once micro-power mode is in; the item is in `signoff/pending`. The machine ran slower than
on the day of the run of commit 4f1b5fd (496 units, reference 12.71 s on average): one ripple run
of that commit took 55 s here against 40 s in its own sign-off. Two things added to the whole:
the runs of micro-power mode (1,509 s summed below, against about 834 s priced in the benches
note), and the netlist: a ripple run of commit 15f3e58 took 82 s against 55 s for one of commit
4f1b5fd, both rerun on the same machine within the hour. In the run of
commit 15f3e58, with R9 to R12 drawn as 208 segments of 25 um, the same sign-off took 17,082 s of
user CPU; drawn as 64 segments (layout note) it took 12,634 s in the run of commit 904b694 and
13,491 s here, where settle's low-power runs moved to trtol 20 (benches note). Summed wall time of
each bench's runs, one thread each, from its run folders:

| bench | runs | 4f1b5fd (s) | 402af2e (s) | micro-power runs of 402af2e (s) | micro-power runs, priced (s) |
|---|---|---|---|---|---|
| ripple | 30 | 1,202 | 2,117 | | |
| model (command), three corners | 3 | 666 | 1,957 | | |
| settle | 6 / 7 | 848 | 1,779 | 206 | 91 |
| offset | 60 | 984 | 1,662 | | |
| ramp | 6 / 7 | 778 | 1,581 | 183 | 86 |
| ready | 3 / 6 | 268 | 1,172 | 660 | 351 |
| follow | 6 / 7 | 384 | 799 | 124 | 58 |
| swing | 6 / 7 | 364 | 710 | 102 | 48 |
| thd | 1 | 168 | 358 | | |
| phase_timing | 6 / 9 | 111 | 282 | 96 | 63 |
| supply (ctrl as transistors) | 2 / 3 | 122 | 281 | 81 | 52 |
| loop, noise, startup | 18 / 27 | 64 | 181 | 57 | 27 |
| flow, logic (commands) | 2 | 75 | 348 | | about 40 (logic) |
| core: loop | 6 / 9 | 116 | 280 | 86 | 18 |
| faults (five entries) | | | 879 | | |

Where two run counts are given, the first is commit 4f1b5fd's and the second this run's. The model
bench now fits and steps micro-power mode as well (model note); its share was not priced.
DRC, LVS, extraction, the builds and the tests make up the rest.

Missed and on the pending list (`signoff/pending`): the CPU budget, the saturation margins of the
amplifier at the top of the input range (amplifier note), the compact redraw of the core, and the
planted fault entry that no longer fails `phase_margin`. The stretch rows are met: thd at
-63.12 dBc since the nested compensation (amplifier note, Distortion in fast mode), and noise at
92.97 uV at worst in fast and low-power mode and 140.5 uV in micro-power mode with the
attenuators' kT/C estimate, against 150 uV, each an estimate from `.noise`.

Figures printed beside the judged ones, from the logs of the sign-off run of commit 4f1b5fd, before
micro-power mode and the nested compensation; they were not read again from the run above, whose
loop and thd figures are in the amplifier note (Distortion in fast mode) and whose micro-power
figures are in the micro-power note:

| figure | fast mode | low-power mode |
|---|---|---|
| loop crossover at OUT = 0.1 V, 0.2 V, VDD/2, VDD - 0.2 V, VDD - 0.1 V, tt | 0.80, 1.30, 2.36, 2.74, 1.68 MHz | 0.23, 0.29, 0.35, 0.55, 0.39 MHz |
| loop DC gain at the same levels, tt | 60.2, 64.1, 70.0, 71.6, 66.5 dB | 59.8, 62.3, 65.4, 71.0, 67.4 dB |
| phase margin at the same levels, tt | 101.6, 97.3, 79.7, 76.3, 97.6 deg | 90.9, 89.1, 80.5, 72.1, 80.2 deg |
| OUT - VSRC at the loop bench's operating point, same levels, tt | -0.81, -0.91, -1.16, -1.32, -1.36 mV | -0.66, -0.76, -1.08, -1.23, -1.25 mV |
| largest OUT move about its final value over the last two periods of a settled level (`edge_mv`), tt, ss_cold, ff_hot | 0.46, 0.45, 0.58 mV | 0.46, 0.41, 0.52 mV (reltol=1e-3) |
| peak OUT move around the pre-charges, 30 samples, VSRC at 0.1 V | 0.42 to 0.84 mV | not run |
| peak move of the INP pin in the same runs (`pin_dip_mv`) | 325 to 336 mV | not run |
| bias start-up, ramped copy and zero-current copy, tt | 8.32 us, 0.33 us | 8.10 us, 0.88 us |
| hold of the active path around each pre-charge, tt | 40.6 ns | 131.4 ns |
| kT/C sampling noise of the attenuators, estimate, 0.5 Hz to 10 kHz | 12.9 uV | 40.7 uV |
| model's settling error, worst step, tt, ss_cold, ff_hot (Verilator and Icarus alike) | 9.55, 8.43, 1.52% | 3.33, 4.30, 1.37% |
| READY after power-up, tt, ss_cold, ff_hot: OUT settled, READY high (us after RST_N) | 3.69 / 5.93, 4.90 / 6.43, 3.13 / 4.93 | |
| mode change to fast and to low-power, tt, ss_cold, ff_hot: largest OUT excursion | 210, 134, 275 mV | 87, 84, 110 mV |
| ctrl's slack at the slow and fast corners, 5% derate | 0.29 ns, 0.12 ns (hold) | |

The mismatch samples of the same seeds come out differently once the netlist changes, so every
draw moved with micro-power mode's devices, Cm and the redrawn resistors. The offset sigma reads
4.23 and 4.07 mV here against 4.26 and 4.14 mV in the run of commit 4f1b5fd, and the worst ripple sample
1.19 mV against 1.10 mV; 30 samples estimate a sigma to about 13%.

![Ramp at tt in both modes](doc/ramp_tt.png)

The plot (`doc/ramp_tt.png`) was drawn by `benches/plot_ramp.py` from the ramp runs at tt of the
same run. The green band is the window in which the error is judged.

## Input source

Each attenuator path leaves reset with A at VDD and is then pre-charged from INP, so every
pre-charge moves about C1 C2 / (C1 + C2) (VDD - VIN) of charge through the pin, for both
attenuators, 2.2 pC a period at 0.1 V (the estimate of the datasheet, Input current). Each
pre-charge kicks the pin by about 330 mV (`pin_dip_mv` of the ripple bench, sign-off run of commit
4f1b5fd). Unlike the mean current, that peak is resolved at the bench's 10 ns step limit: at tt
with mismatch off, ripple read 327.5 mV, and 329.4 mV with a 0.5 ns limit (`signoff sim`, commit
099678f). The kick must die away within the hold around the pre-charge: 28.75 ns at ff_hot in
fast mode in the same run, and 27.5 ns at ff, 1.08 V and 70 C, the shortest that `make crossings`
found (commit ec04b03, with 20 fF on G in the phase bench). The follower error therefore depends on
the source's time constant as well as its resistance. `make source-sweep` on commit 1254384
(follow at ff_hot in fast mode, 1 kohm, trtol=70 as the benches then ran) gave:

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

`make` alone netlists the schematics, synthesises ctrl into its two views (kit transistors, and
the netlist compiled for Icarus) and draws the core into `build/`. `make rules` measures LU.b and
the wide-metal spacing on the drawn core, and `make signoff` runs the whole sign-off, as CI does
through `.ci/run`. Longer runs stay outside CI: `make crossings` writes `doc/notes/crossings.md`,
`make source-sweep` runs the follower bench at ff_hot with a growing pin capacitance, `make
mode-change` changes FAST and the clock while the buffer runs, `make oppoint` prints the
saturation margin of every amplifier device at every corner, and `make model-thd` runs the fitted
model on the THD input for a long record and a spectrum. `make micro-power` runs follow, swing and
settle in micro-power mode at every corner and writes `doc/notes/micro_power_corners.md`, `make
micro-mismatch` runs the ripple deck in micro-power mode at 70 C on 30 mismatch samples, and `make
supply-shares` splits the supply current by block in each mode. `make doc-plots` draws the
datasheet's curves from a sign-off run.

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
| `xschem/` | leaf schematics, one block a file, the bias-good detector among them |
| `spice/` | `ormvel_core.spice` (both attenuators and the three stages) and `ormvel.spice` (the whole buffer), hand-written |
| `layout/` | `core.py` (draws `ormvel_core` with the kit's PCells), `rules.py` (LU.b and wide-metal spacing), `plot.py` |
| `rtl/` | `ormvel_ctrl.sv`, its Yosys script and the script that writes its SPICE netlist and its d_cosim view |
| `model/` | the real-number model `ormvel_model.sv`, its harness and runner, the fit, the block and step decks and the model bench |
| `flow/` | the OpenROAD flow configuration, SDC and slack script of ctrl, the `flow` bench and the script that reads figures from the flow's and the logic bench's logs |
| `benches/` | one ngspice deck a figure, the shared front ends, the waveform measurements, the logic testbench, READY after power-up and a mode change, the mode change, the operating points and the crossings |
| `signoff/` | the locked limits, both configurations and the pending list |
| `tests/` | pytest of the scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes of each block and of the model, the crossings, plots and the scripts that write the tables and the curves |

## Ports

| port | direction | function |
|---|---|---|
| INP | in | signal, 0 V to VDD |
| OUT | out | buffered signal into 10 kohm to VDD/2 with 10 pF |
| CLK | in | 2 MHz in fast mode, 200 kHz in low-power mode, 50 kHz in micro-power mode |
| FAST | in | 1 for fast mode; with FAST at 0, SLOW picks low-power (0) or micro-power (1) mode |
| SLOW | in | see FAST; ignored while FAST is 1 |
| RST_N | in | logic reset, low active |
| READY | out | high once OUT has settled after reset or a mode change: seven clock periods after the bias is up and the decoded mode (FASTS, MICRO) has last changed |
| VDD, VSS | supply | 1.08 V to 1.32 V |
