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

The figures below come from a clean-clone run of `.ci/run` on commit 99f94d9 on 26 December 2026
(`signoff run signoff/ormvel.toml` and `signoff run signoff/core.toml` side by side), which ended
SIGNOFF PASS for both. The core (both attenuators and the three stages) is drawn by `layout/core.py`
and simulated as its C-only extraction, and the bias and the phase driver are schematics, with ctrl
as kit standard cells. The table was written by `doc/results_table.py` from that run's `values.csv`
and `report.json`; its netlist column repeats what signoff writes there, which says schematic
whenever any block of the deck is a schematic and configured for the command benches. The column
"judged" is the figure that the sign-off holds to the limit (the worst value, or the sigma of the
samples for `offset_sigma`), and "margin" its distance from the limit. The ripple row gives the
range over its 30 samples at tt. The rows of the model, the logic and the flow have no mode.

| row | limit | judged | margin | netlist | tt fast | tt low-power | tt no mode | ss_cold fast | ss_cold low-power | ss_cold no mode | ff_hot fast | ff_hot low-power | ff_hot no mode |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| track_tt | at most 20 mV | 9.404 | 10.6 mV | schematic | 9.404 | 4.121 |  |  |  |  |  |  |  |
| track | at most 20 mV | 14.43 | 5.569 mV | schematic | 9.404 | 4.121 |  | 8.975 | 5.059 |  | 14.43 | 4.817 |  |
| follower_error | at most 20 mV | 2.145 | 17.85 mV | schematic | 1.367 | 1.265 |  | 1.265 | 1.28 |  | 2.145 | 1.755 |  |
| rail_gap | at most 80 mV | 13.68 | 66.32 mV | schematic | 11.74 | 5.789 |  | 11.91 | 6.39 |  | 13.68 | 7.113 |  |
| offset_sigma | at most 10 mV | 4.254 | 5.746 mV | schematic | 4.254 (sigma, 30 samples) | 4.077 (sigma, 30 samples) |  |  |  |  |  |  |  |
| ripple | at most 2 mV | 1.124 | 0.8762 mV | schematic | 0.1202 to 1.124 (30 samples) |  |  |  |  |  |  |  |  |
| phase_margin | at least 55 deg | 68.66 | 13.66 deg | schematic | 76.32 | 72.12 |  | 72.19 | 75.34 |  | 72.41 | 68.66 |  |
| settle_fast | at most 2 us | 0.879 | 1.121 us | schematic | 0.879 |  |  | 0.873 |  |  | 0.6934 |  |  |
| settle_lp | at most 20 us | 6.258 | 13.74 us | schematic |  | 2.696 |  |  | 6.258 |  |  | 2.554 |  |
| idd_fast | at most 160 uA | 74.34 | 85.66 uA | schematic | 74.34 |  |  |  |  |  |  |  |  |
| idd_lp | at most 35 uA | 22.04 | 12.96 uA | schematic |  | 22.04 |  |  |  |  |  |  |  |
| startup | at most 20 us | 8.585 | 11.41 us | schematic | 8.315 | 8.095 |  | 8.585 | 8.255 |  | 8.01 | 7.8 |  |
| model_settle | at most 15 % | 10.37 | 4.63 % | configured |  |  | 10.37 |  |  | 9.96 |  |  | 8.53 |
| logic_bench | at most 0 count | 0 | 0 count | configured |  |  | 0 |  |  |  |  |  |  |
| logic_reset | at most 0 count | 0 | 0 count | configured |  |  | 0 |  |  |  |  |  |  |
| flow_route | at most 0 count | 0 | 0 count | configured |  |  | 0 |  |  |  |  |  |  |
| slack_slow | at least 0 ns | 0.3219 | 0.3219 ns | configured |  |  | 0.3219 |  |  |  |  |  |  |
| slack_fast | at least 0 ns | 0.1352 | 0.1352 ns | configured |  |  | 0.1352 |  |  |  |  |  |  |
| thd (stretch) | at most -60 dBc | -51.18 | -8.82 dBc | schematic | -51.18 |  |  |  |  |  |  |  |  |
| noise (stretch) | at most 150 uV | 93.27 | 56.73 uV | schematic | 83.72 | 86.61 |  | 85.8 | 93.27 |  | 89.1 | 87.68 |  |
| phase_gg_gap | at least 2 ns | 4.534 | 2.534 ns | schematic | 4.956 | 4.96 |  | 6.268 | 6.27 |  | 4.534 | 4.54 |  |
| phase_rpa_gap | at least 1 ns | 1.654 | 0.654 ns | schematic | 1.888 | 1.89 |  | 2.483 | 2.48 |  | 1.654 | 1.66 |  |
| phase_d_margin | at least 1 ns | 1.977 | 0.977 ns | schematic | 2.132 | 2.13 |  | 2.572 | 2.58 |  | 1.977 | 1.98 |  |
| phase_hold | at least 25 ns | 28.77 | 3.77 ns | schematic | 40.62 | 131.5 |  | 56.82 | 186.9 |  | 28.77 | 89.87 |  |

The datasheet (`doc/datasheet.md`) gives the same figures with their minimum, typical and maximum,
and the curves. `model_settle` compares the real-number model with the transistors on settle's
0.1 V to 0.3 V step pair in fast mode; Verilator and Icarus gave the same times (model note).
`logic_bench` and `logic_reset` come from `benches/logic_tb.sv` on ctrl's RTL with the model and on
its Yosys netlist, and the three flow rows from ctrl through the stock OpenROAD flow at the slow and
fast corners with a 5% derate (ctrl note). The three planted faults were caught: the bias without
its start-up device fails `startup`, its VBN reference diode drawn a quarter wide fails
`phase_margin` (48.7, 52.9 and 46.1 deg in fast mode), and a one-stage synchroniser fails
`logic_bench`.

`signoff/core.toml` ended SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck,
an LVS match of 88 devices and 25 ports, C-only extraction, the planted layout fault caught by DRC,
and the loop margin on the core alone met at every corner. The core measures 995 um by 189 um
(0.188 mm2). `make rules` found no LU.b or wide-metal spacing fault on it.

The run took 26 min 3 s on 8 cores with 9,540 s of user CPU and 28 s of system CPU, under the
budget of 30 minutes and 10,000 s, and no simulation stopped. READY's count added three flip-flops
and ten gates to ctrl, which raised every whole-buffer run's CPU by 37%, so the decks whose figure
moved by under 2% of its limit in a measured pair now run at reltol=1e-3 (benches note). Summed
ngspice time per bench (each run's wall time on one thread, from its folder) in
`signoff/ormvel.toml`, before this change (clean-clone run of commit a17dbe9) and in this run:

| bench | runs | before (s) | now (s) |
|---|---|---|---|
| ripple | 30 | 2,414 | 2,256 |
| offset | 60 | 1,868 | 1,754 |
| settle | 6 | 1,322 | 1,543 |
| ramp | 6 | 1,606 | 1,410 |
| follow | 6 | 797 | 679 |
| swing | 6 | 666 | 618 |
| thd | 1 | 372 | 311 |
| phase_timing | 6 | 279 | 287 |
| supply | 2 | 63 | 93 |
| loop, noise, startup, the fault runs | 30 (24 before) | 60 | 95 |
| model (command), per corner | 3 | | about 100 each |
| flow (command) | 1 | | 77 |
| logic (command) | 1 | | 15 |

`signoff/core.toml` added its loop runs, DRC, LVS and extraction beside them. Two clean-clone runs
before this one failed or came too close. Commit 732539d stopped ramp and swing at ss_cold in fast
mode with "timestep too small" (VSRC at 0 V, 3.5 ns into the first clock edge after reset), and
commit 521bc1b passed at 9,962 s of user CPU because a braced `.option` line had left settle at
reltol=1e-4. The benches note has both.

Missed and on the pending list (`signoff/pending`): the stretch row thd (-51.18 dBc at tt in fast
mode against -60 dBc), which gates nothing. The noise row is met (93.3 uV at worst against
150 uV), an estimate from `.noise`.

Figures printed beside the judged ones, from the logs of the same run:

| figure | fast mode | low-power mode |
|---|---|---|
| loop crossover at OUT = 0.1 V, VDD/2, VDD - 0.1 V, tt | 1.30, 2.36, 2.74 MHz | 0.29, 0.35, 0.55 MHz |
| loop DC gain at the same levels, tt | 64.1, 70.0, 71.6 dB | 62.3, 65.4, 71.0 dB |
| phase margin at the same levels, tt | 97.3, 79.7, 76.3 deg | 89.1, 80.5, 72.1 deg |
| OUT - VSRC at the loop bench's operating point, tt | -0.91, -1.16, -1.32 mV | -0.76, -1.08, -1.23 mV |
| largest OUT move about its final value over the last two periods of a settled level (`edge_mv`), tt, ss_cold, ff_hot | 0.47, 0.45, 0.58 mV | 0.46, 0.41, 0.52 mV (reltol=1e-3) |
| mean current into the INP pin at VSRC = 0.1 V, 0.3 V, VDD/2, VDD - 0.3 V, VDD - 0.1 V, tt (negative: out of the pin) | -4.29, -3.34, -2.23, -1.11, -0.38 uA | -0.43, -0.32, -0.19, -0.10, -0.03 uA |
| peak OUT move around the pre-charges, 30 samples, VSRC at 0.1 V | 0.41 to 0.66 mV | not run |
| peak move of the INP pin in the same runs (`pin_dip_mv`) | 327 to 335 mV | not run |
| bias start-up, ramped copy and zero-current copy, tt | 8.32 us, 0.33 us | 8.10 us, 0.88 us |
| hold of the active path around each pre-charge, tt | 40.6 ns | 131.5 ns |
| kT/C sampling noise of the attenuators, estimate, 0.5 Hz to 10 kHz | 12.9 uV | 40.7 uV |
| model's settling error, tt, ss_cold, ff_hot (Verilator and Icarus alike) | 10.37, 9.96, 8.53% | not judged |
| ctrl's slack at the slow and fast corners, 5% derate | 0.32 ns, 0.14 ns (hold) | |

The mismatch samples of the same seeds come out differently once the netlist changes: the three
flip-flops added to ctrl shifted every draw (offset sample 1 read 4.33 mV on commit a17dbe9 and
-0.08 mV here). The offset sigma reads 4.25 and 4.08 mV here against 4.51 and 4.29 mV before, and
the worst ripple sample 1.12 mV against 0.90 mV; 30 samples estimate a sigma to about 13%.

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
