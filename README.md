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

The figures below come from a clean-clone run of `.ci/run` on commit 4f1b5fd on 26 December 2026
(`signoff run signoff/ormvel.toml` and `signoff run signoff/core.toml` side by side), which ended
SIGNOFF PASS for both. The core (both attenuators and the three stages) is drawn by `layout/core.py`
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

| row | limit | judged | margin | netlist | tt fast | tt low-power | tt no mode | ss_cold fast | ss_cold low-power | ss_cold no mode | ff_hot fast | ff_hot low-power | ff_hot no mode |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| track_tt | at most 20 mV | 9.374 | 10.63 mV | schematic | 9.374 | 4.102 |  |  |  |  |  |  |  |
| track | at most 20 mV | 14.62 | 5.38 mV | schematic | 9.374 | 4.102 |  | 8.99 | 5.053 |  | 14.62 | 4.823 |  |
| follower_error | at most 20 mV | 2.147 | 17.85 mV | schematic | 1.367 | 1.265 |  | 1.264 | 1.279 |  | 2.147 | 1.756 |  |
| rail_gap | at most 80 mV | 13.68 | 66.32 mV | schematic | 11.74 | 5.782 |  | 11.91 | 6.39 |  | 13.68 | 7.134 |  |
| offset_sigma | at most 10 mV | 4.258 | 5.742 mV | schematic | 4.258 (sigma, 30 samples) | 4.142 (sigma, 30 samples) |  |  |  |  |  |  |  |
| ripple | at most 2 mV | 1.102 | 0.898 mV | schematic | 0.1037 to 1.102 (30 samples) |  |  |  |  |  |  |  |  |
| phase_margin | at least 55 deg | 69.08 | 14.08 deg | schematic | 76.32 | 72.12 |  | 71.52 | 75.24 |  | 73.02 | 69.08 |  |
| settle_fast | at most 2 us | 0.879 | 1.121 us | schematic | 0.879 |  |  | 0.8725 |  |  | 0.6837 |  |  |
| settle_lp | at most 20 us | 6.258 | 13.74 us | schematic |  | 2.682 |  |  | 6.258 |  |  | 2.57 |  |
| idd_fast | at most 160 uA | 74.7 | 85.3 uA | schematic | 74.7 |  |  |  |  |  |  |  |  |
| idd_lp | at most 35 uA | 22.08 | 12.92 uA | schematic |  | 22.08 |  |  |  |  |  |  |  |
| startup | at most 20 us | 8.585 | 11.41 us | schematic | 8.315 | 8.095 |  | 8.585 | 8.255 |  | 8.01 | 7.8 |  |
| model_settle | at most 15 % | 9.55 | 5.45 % | configured |  |  | 9.55 |  |  | 8.43 |  |  | 1.52 |
| logic_bench | at most 0 count | 0 | 0 count | configured |  |  | 0 |  |  |  |  |  |  |
| logic_reset | at most 0 count | 0 | 0 count | configured |  |  | 0 |  |  |  |  |  |  |
| flow_route | at most 0 count | 0 | 0 count | configured |  |  | 0 |  |  |  |  |  |  |
| slack_slow | at least 0 ns | 0.2943 | 0.2943 ns | configured |  |  | 0.2943 |  |  |  |  |  |  |
| slack_fast | at least 0 ns | 0.1243 | 0.1243 ns | configured |  |  | 0.1243 |  |  |  |  |  |  |
| thd (stretch) | at most -60 dBc | -51.21 | -8.79 dBc | schematic | -51.21 |  |  |  |  |  |  |  |  |
| noise (stretch) | at most 150 uV | 93.27 | 56.73 uV | schematic | 83.72 | 86.61 |  | 85.8 | 93.27 |  | 89.1 | 87.68 |  |
| phase_gg_gap | at least 2 ns | 4.534 | 2.534 ns | schematic | 4.965 | 4.96 |  | 6.257 | 6.27 |  | 4.534 | 4.54 |  |
| phase_rpa_gap | at least 1 ns | 1.655 | 0.655 ns | schematic | 1.89 | 1.89 |  | 2.488 | 2.48 |  | 1.655 | 1.66 |  |
| phase_d_margin | at least 1 ns | 1.98 | 0.98 ns | schematic | 2.132 | 2.13 |  | 2.568 | 2.58 |  | 1.98 | 1.98 |  |
| phase_hold | at least 25 ns | 28.75 | 3.754 ns | schematic | 40.56 | 131.4 |  | 56.67 | 186.6 |  | 28.75 | 90.01 |  |
| ready | at most 2 mV | 0.5448 | 1.455 mV | schematic |  |  | 0.3989 |  |  | 0.3593 |  |  | 0.5448 |
| ready_margin | at least 2 periods | 2.497 | 0.4969 periods | schematic |  |  | 3.39 |  |  | 2.497 |  |  | 3.601 |

`ready` and `ready_margin` are the project's own rows: the largest distance of OUT from its
settled value while READY is high, after a power-up with RST_N released as the supply reaches full
value and after a change from low-power to fast mode with the clock, and the periods by which READY
follows OUT's settling. The datasheet (`doc/datasheet.md`) gives every figure with its minimum,
typical and maximum, and the curves. `model_settle` compares each step of the real-number model
with the same step of the transistors on settle's 0.1 V to 0.3 V pair, in Verilator and Icarus
alike; the low-power pair read 3.33, 4.30 and 1.37% at tt, ss_cold and ff_hot beside it (model
note). `logic_bench` and `logic_reset` come from `benches/logic_tb.sv` on ctrl's RTL in Icarus and
Verilator and on its Yosys netlist in Icarus, all with the model, and the three flow rows from ctrl
through the stock OpenROAD flow at the slow and fast corners with a 5% derate (ctrl note). The six
planted faults were caught: the bias without its start-up device fails `startup`, its VBN
reference diode drawn a quarter wide fails `phase_margin` and, as a second entry, `model_settle`
(its fast step never settles, which the bench reads as 100%), a one-stage synchroniser and a count
one period short fail `logic_bench`, and a track spacing cut in the core's layout fails DRC.

`signoff/core.toml` ended SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck,
an LVS match, C-only extraction, the planted layout fault caught by DRC, and the loop margin on the
core alone met at every corner and at all five output levels. The core measures 995 um by 189 um
(0.188 mm2). `make rules` found no LU.b or wide-metal spacing fault on it.

The run took 18 min 34 s on 8 cores with 6,309 s of user CPU and 95 s of system CPU. The CPU
reference run (`cpu-reference/run.sh` of the shared folder) read between 12.02 and 13.52 s in
thirteen readings on the same machine the same day, 12.71 s on average, so the run cost about 496
reference units of user CPU (467 to 525 over the single readings), over the budget of 450; the
item is in `signoff/pending`. The same tree without the ready deck's repair (commit acba213) took
6,916 s in a run earlier that day, and the run of commit c33b235 had cost 552 units, so the load of
the machine moves a whole run by about 10%. ctrl in Icarus halved every whole-buffer run (benches
note), and that paid for the READY bench, the model's low-power fit and steps and the logic bench's
netlist reference. Clock edges of one ramp and of five segments would each have saved a quarter or
more, but both stopped runs of a clean-clone sign-off and were taken out (benches note). Since then
the model's fast-mode steps run at reltol=1e-4, and settle's first step comes four periods sooner.
Summed wall time of each bench's runs, one thread each, from its run folders:

| bench | runs | periods in all | c33b235 (s) | 4f1b5fd (s) | 4f1b5fd, s a period |
|---|---|---|---|---|---|
| ripple | 30 | 720 | 1,309 | 1,202 | 1.7 |
| offset | 60 | 540 | 965 | 984 | 1.8 |
| settle | 6 | 312 | 911 | 848 | 2.7 |
| ramp | 6 | 466 | 920 | 778 | 1.7 |
| model (command), three corners | 3 | | 678 | 666 | |
| follow | 6 | 228 | 449 | 384 | 1.7 |
| swing | 6 | 192 | 348 | 364 | 1.9 |
| ready | 3 | 96 | 299 | 268 | 2.8 |
| thd | 1 | 114 | 193 | 168 | 1.5 |
| supply (ctrl as transistors) | 2 | 18 | 129 | 122 | 6.8 |
| phase_timing | 6 | 42 | 121 | 111 | 2.6 |
| loop, noise, startup | 18 | | 69 | 64 | |
| flow, logic (commands) | 2 | | 83 | 75 | |
| core: loop | 6 | | 127 | 116 | |

The faults, DRC, LVS, extraction, the builds and the tests make up the rest.

Missed and on the pending list (`signoff/pending`): the stretch row thd (-51.21 dBc at tt in fast
mode against -60 dBc), which gates nothing, the CPU budget, the saturation margins of the
amplifier at the top of the input range (amplifier note), the compact redraw of the core, and
micro-power mode. The noise row is met (93.3 uV at worst against 150 uV), an estimate from
`.noise`.

Figures printed beside the judged ones, from the logs of the same run:

| figure | fast mode | low-power mode |
|---|---|---|
| loop crossover at OUT = 0.1 V, 0.2 V, VDD/2, VDD - 0.2 V, VDD - 0.1 V, tt | 0.80, 1.30, 2.36, 2.74, 1.68 MHz | 0.23, 0.29, 0.35, 0.55, 0.39 MHz |
| loop DC gain at the same levels, tt | 60.2, 64.1, 70.0, 71.6, 66.5 dB | 59.8, 62.3, 65.4, 71.0, 67.4 dB |
| phase margin at the same levels, tt | 101.6, 97.3, 79.7, 76.3, 97.6 deg | 90.9, 89.1, 80.5, 72.1, 80.2 deg |
| OUT - VSRC at the loop bench's operating point, same levels, tt | -0.81, -0.91, -1.16, -1.32, -1.36 mV | -0.66, -0.76, -1.08, -1.23, -1.25 mV |
| largest OUT move about its final value over the last two periods of a settled level (`edge_mv`), tt, ss_cold, ff_hot | 0.46, 0.45, 0.58 mV | 0.46, 0.41, 0.52 mV (reltol=1e-3) |
| mean current into the INP pin at VSRC = 0.1 V, 0.3 V, VDD/2, VDD - 0.3 V, VDD - 0.1 V, tt (negative: out of the pin) | -4.29, -3.34, -2.24, -1.12, -0.38 uA | -0.43, -0.32, -0.19, -0.10, -0.03 uA |
| peak OUT move around the pre-charges, 30 samples, VSRC at 0.1 V | 0.42 to 0.84 mV | not run |
| peak move of the INP pin in the same runs (`pin_dip_mv`) | 325 to 336 mV | not run |
| bias start-up, ramped copy and zero-current copy, tt | 8.32 us, 0.33 us | 8.10 us, 0.88 us |
| hold of the active path around each pre-charge, tt | 40.6 ns | 131.4 ns |
| kT/C sampling noise of the attenuators, estimate, 0.5 Hz to 10 kHz | 12.9 uV | 40.7 uV |
| model's settling error, worst step, tt, ss_cold, ff_hot (Verilator and Icarus alike) | 9.55, 8.43, 1.52% | 3.33, 4.30, 1.37% |
| READY after power-up, tt, ss_cold, ff_hot: OUT settled, READY high (us after RST_N) | 3.69 / 5.93, 4.90 / 6.43, 3.13 / 4.93 | |
| mode change to fast and to low-power, tt, ss_cold, ff_hot: largest OUT excursion | 210, 134, 275 mV | 87, 84, 110 mV |
| ctrl's slack at the slow and fast corners, 5% derate | 0.29 ns, 0.12 ns (hold) | |

The mismatch samples of the same seeds come out differently once the netlist changes: ctrl's
transistors left the whole-buffer decks and the bias-good detector joined them, so every draw
moved. The offset sigma reads 4.26 and 4.14 mV here against 4.25 and 4.08 mV before, and the worst
ripple sample 1.10 mV against 1.12 mV; 30 samples estimate a sigma to about 13%.

![Ramp at tt in both modes](doc/ramp_tt.png)

The plot (`doc/ramp_tt.png`) was drawn by `benches/plot_ramp.py` from the ramp runs at tt of the
same run. The green band is the window in which the error is judged.

## Input source

Each attenuator path leaves reset with A at VDD and is then pre-charged from INP, so every
pre-charge moves about C1 C2 / (C1 + C2) (VDD - VIN) of charge through the pin, for both
attenuators. A mean current of 4.29 uA flows out of the pin at 0.1 V in fast mode at tt (0.43 uA in
low-power mode), falling to 0.38 uA at VDD - 0.1 V (follow bench, sign-off run of commit 4f1b5fd),
and each pre-charge kicks the pin by about 330 mV. The kick must die away within the hold around
the pre-charge: 28.75 ns at ff_hot in fast mode in the same run, and 27.5 ns at ff, 1.08 V and
70 C, the shortest that `make crossings` found (commit ec04b03, with 20 fF on G in the phase
bench). The follower error therefore depends on the source's time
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

`make` alone netlists the schematics, synthesises ctrl into its two views (kit transistors, and
the netlist compiled for Icarus) and draws the core into `build/`. `make rules` measures LU.b and
the wide-metal spacing on the drawn core, and `make signoff` runs the whole sign-off, as CI does
through `.ci/run`. Longer runs stay outside CI: `make crossings` writes `doc/notes/crossings.md`,
`make source-sweep` runs the follower bench at ff_hot with a growing pin capacitance, `make
mode-change` changes FAST and the clock while the buffer runs, `make oppoint` prints the
saturation margin of every amplifier device at every corner, and `make model-thd` runs the fitted
model on the THD input for a long record and a spectrum. `make doc-plots` draws the datasheet's
curves from a sign-off run.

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
