# model

`model/ormvel_model.sv` is the buffer in real numbers. It runs the same source in Verilator and in
Icarus, on a fixed time step (1 ns unless set), with ctrl's RTL giving it D, FASTS and MICRO.

## Equations

Each attenuator has two paths. The path that D selects drives its G node. Its X was reset at VDD
in its idle period and follows its A by charge conservation,

    X = VDD + ATT (A - VDD)

where ATT = C1 / (C1 + C2 + Cp) includes the parasitic capacitance at X. A follows IN, except for
HOLD seconds after each falling clock edge, when the driving path's A is held and so is X.

G is X together with the input pair's gates. When a path connects at a rising clock edge, its X
shares charge with the gates, which keep CARRY of the voltage they had, so until the next path
change

    G = (1 - CARRY) X + CARRY G(at the path change)

At the same edge the minus attenuator's incoming A, which was pre-charged from the pin, shares its
charge with OUT:

    OUT -> OUT + SHARE (INP - OUT)

The amplifier sees vd = G+ - G- + OFFSET. It is the fitted loop gain over ATT_NEG: a first stage
u with its dominant pole, whose linear rate

    r = 2 pi GBW (vd - u / GAIN)

bends over towards the slew limit S (SLEW_UP while r is positive, SLEW_DOWN otherwise),

    du/dt = r / sqrt(1 + (r / S)^2)

followed by the zero of Rc and Cc and the pole pair above the crossover,

    OUT'' + 2 DAMPING wn OUT' + wn^2 OUT = wn^2 (u + u' / wz)

with wn = 2 pi NATURAL and wz = 2 pi ZERO. OUT is clamped to GAP from each rail. The amplifier's
parameters are given at two output levels (LEVEL_LO, LEVEL_HI) and interpolated linearly in OUT
between them. Both stages are integrated in eight steps per time step.

Every parameter has a fast, a low-power and a micro-power value (suffixes `_FAST`, `_LOW_POWER` and
`_MICRO`). FASTS high selects the fast set, MICRO high with FASTS low the micro-power set, and the
low-power set is used otherwise, so an unknown input before reset counts as low-power mode. A
plusarg of the parameter's name sets it at run time, so one build serves every corner. The defaults
in the source are round values of the right size, which the logic bench runs on. The model bench
fits every parameter of all three modes.

### Rate limit

The first stage used to be clipped at +SLEW_UP and -SLEW_DOWN. In micro-power mode the 0.2 V step
puts about 65 mV on the gates, while SLEW_UP / (2 pi GBW_LO) is 64 mV at tt, so the step drives the
input pair to the end of its linear range. There the clip rose at 82 kV/s where the transistors rose
at about 55 kV/s, and the model's up step settled 9% early.

We measured the held core's largest rate over 20 ns for steps of 0.1 V to 0.3 V and 0.1 V to 0.5 V
in scratch runs on the worktree of commit a20e2d3 on 2026-12-26, schematic core. As fractions of
SLEW_UP they were:

| corner, mode | 0.2 V step | 0.4 V step | curve above | tanh | clip |
|---|---|---|---|---|---|
| tt, micro-power | 0.72 | 0.92 | 0.72, 0.90 | 0.77, 0.97 | 1.00, 1.00 |
| ff_hot, micro-power | 0.60 | 0.83 | 0.63, 0.85 | 0.67, 0.93 | 0.82, 1.00 |
| ss_cold, fast | 0.78 | 0.97 | 0.67, 0.87 | 0.71, 0.95 | 0.89, 1.00 |

The curve follows the micro-power pair within 5%, so the model now uses it in every mode. The
fast-mode pair saturates harder, between a tanh and the clip, so the curve slows fast mode at
ss_cold by about a point (Results). Note that a slew test of the model must keep the linear rate
about ten times above the limit to see the limit itself.

## Fit

`model/blocks.sp` runs the core with the attenuators held in one phase, as the loop bench does.
`model/handover.sp` runs the core with its bias and phase driver on a clock, with the loop open:
the minus attenuator takes FB from a source 80 mV below the pin, which steps to the pin just after
the ninth rising edge. `model/fit.py` reads both, once in each mode:

| parameter | block run | fit |
|---|---|---|
| ATT_POS, ATT_NEG | `.ac` driven from INP with the loop closed, and the loop gain run, both at 1 MHz | each gate takes r of its attenuator's input and k of the other gate, and ATT = r / (1 - k) |
| GAIN, GBW, ZERO, NATURAL, DAMPING | loop gain by voltage injection, 10 Hz up to four times the crossover or 5 MHz | least squares on the complex logarithm, over ATT_NEG (1 - CARRY) |
| SHARE | the same loop gain at 100 MHz, where it is the divider D of the attenuator's input against OUT's load | D = 1 / Re(1 / L), SHARE = D / (1 + D) |
| CARRY | handover run, the gates' difference late in the period before the step (vh), the first after it (d1) and the next (d2) | (d1 - d2) / (vh - d1) |
| HOLD | handover run, the driving path's a line open after each falling edge, from the period before the step on | mean |
| SLEW_UP, SLEW_DOWN | 0.1 V to 1.1 V step and back, loop closed | largest rate over 20 ns |
| OFFSET | operating point at each level | solved from the model's own loop |
| GAP | operating points with VSRC at 0 V and at VDD | larger distance from a rail |

The amplifier is fitted at OUT = 0.1 V and 0.3 V, the output levels of the step pair that the bench
compares (design review, fault 11).

The attenuators are wanted with G+ and G- moving together, as they do in the closed loop, because
the input pair's gate capacitance is then bootstrapped on both sides. They used to be read as
G+ / INP and G- / OUT of the driven run alone, which holds only while OUT follows INP. At 1 MHz the
loop gain is 0.87 in fast mode, 0.25 in low-power mode and 0.06 in micro-power mode at tt, and
G- / OUT then carries the share of G+ over a small OUT. In micro-power mode it read 0.3065 against
0.3261 for G+ / INP, a closed-loop gain of 1.064 that put the model's levels 6 mV off. Each gate is
now taken as G = r A + k G(other), and the driven run and the loop gain run give two equations for
r and k on each side. The result is flat within 0.2% from 100 kHz to 3 MHz in scratch runs at tt,
and the runs below read 0.3273, 0.3276 and 0.3278 for both attenuators in the three modes at tt.

At the top of the ac run the a switch's resistance in series with the attenuator's input adds a
pole, L = D / (1 + j w R C_A), and 1 / Re(1 / L) removes it. At ss_cold L lags by 13 degrees at
100 MHz in fast mode (0.109 - 0.025j), and the old reading, \|L\| with the imaginary part at most
0.2 of the real part, stopped the fit there in fast and in low-power mode. A lag of up to half the
real part is now accepted. A lead is what is left of the amplifier, which the reading does not
remove, so it keeps the 0.2 bound. At tt SHARE rose by under 1%.

The CARRY formula follows from the equation for G: d1 = (1 - c) d + c vh and d2 = (1 - c) d + c d1,
with d the rest value. The fit fails unless the gates' difference moved by 5 mV at the step, CARRY
lies in [0, 0.5), and the hold times of the edges agree within 20%.

## Micro-power mode

The micro-power set is fitted like the low-power one, from the same decks with `.param slow=1`
beside `.param fast=0`. The held decks then drive MICRO high, and the handover run clocks at 20 us
with MICRO from its own source. The ac span, the slew run's 2.9 us steps and the handover run's
eight periods of warm-up are those of low-power mode. The fitted values in the runs below were:

| parameter | tt | ss_cold | ff_hot | low-power at tt |
|---|---|---|---|---|
| GBW_LO, GBW_HI (kHz) | 206, 247 | 196, 202 | 208, 297 | 748, 966 |
| ZERO_LO, ZERO_HI (kHz) | 293, 264 | 324, 265 | 388, 318 | 2182, 5136 |
| NATURAL_LO, NATURAL_HI (kHz) | 517, 494 | 472, 431 | 634, 625 | 13100, 17900 |
| SLEW_UP, SLEW_DOWN (kV/s) | 82.4, 48.0 | 67.7, 45.7 | 104.5, 51.5 | 395, 436 |
| HOLD (ns) | 480 | 691 | 303 | 131 |
| CARRY | 0.0288 | 0.0227 | 0.0392 | 0.0394 |
| SHARE | 0.0936 | 0.1010 | 0.0856 | 0.0937 |
| ATT_POS, ATT_NEG | 0.3278 | 0.3282 | 0.3272 | 0.3276 |

- GBW is 0.26 to 0.28 of the low-power value at tt, close to the quarter of the bias current.
- The zero and the pole pair lie three to eight times above the crossover (66 and 80 kHz at tt),
  where low-power mode has them nine to sixty times above.
- The slew run ends before the fall reaches its largest rate. OUT gets to 0.30 V in the 2.9 us
  rise and starts to fall 1.7 us after the source, so SLEW_DOWN is read at the end of the window.
  A 12 us window read 41 kV/s in a scratch run at tt, and the model's down step then came out 5.0%
  slow against 2.6% (with a tanh limit at the time). Neither is the rate of the step pair's own
  fall, about 59 kV/s, so the window stays as in low-power mode.

## Cause of the slow tail

The settle run at ff_hot in fast mode shows the up step overshooting by about 2.5 mV and being
pulled back at the next rising edge. Probes of G+, G-, both paths' A and X and the phase lines in
a scratch run of the step pair at ff_hot on the working tree of 2026-12-26 showed:

- The step at 7.0 us falls in path P's pre-charge. P connects at 7.126 us with G+ - G- at 19 mV.
  For all of P's period the difference at the gates sits 1.34 mV above its value in P's later
  periods, and OUT settles 3.4 mV high. At 7.626 us path Q takes over and the offset is gone.
- The down step gives the same with the sign turned: -13.9 mV at the path change, -1.00 mV for
  P's period. The ratio is 0.071 in both, 0.057 at tt and 0.046 to 0.052 at ss_cold in the same
  scratch runs, so the offset is proportional to the difference at the path change.
- At the same edge OUT jumps by about 9 mV, from the pre-charged A of the minus attenuator.

It is therefore the path change, not the hold: the incoming X shares charge with the gates, whose
charge still holds the pair's imbalance. The handover run reproduces it on the core alone: CARRY
read 0.061, 0.049 and 0.076 at tt, ss_cold and ff_hot in scratch runs. One pole with CARRY alone
was still 17 to 21% fast at tt in a prototype of the model in Python, because the loop with its zero
and pole pair settles more slowly than one pole at the crossover. The model therefore takes the
fitted loop gain, the carried charge, the shared charge and the measured hold together.

## Bench

`model/bench.py` is the command bench `model`. At its corner it first runs `model/steps.sp` in
each mode: the 0.1 V to 0.3 V pair of the settle bench on the whole buffer, after the 14-period
warm-up of the ripple deck (six periods in low-power and micro-power mode). Each level lasts 3 us in
fast mode and four periods in the other modes, 20 us in low-power and 80 us in micro-power mode. A
transistor step that does not settle before the last two periods of its level, which give its final
value, sets `settle_err_pct` to 100% and ends the bench (see Planted circuit fault). The bench then
runs both block decks and fits, in fast mode in the run folder, in low-power mode in `low_power/`
and in micro-power mode in `micro/`. The mode's `.param fast` and `.param slow` lines go after each
deck, as the sign-off writes them, because the decks set slow=0 themselves and the last value wins.
The model runs in both simulators on each transistor run's own VSRC, with the clock on the same
phase, and `benches/waveform.py` measures all of them with settle's function. A model step that
does not settle is an error and fails the run.

Each step of the model is compared with the same step of the transistors. `settle_err_pct` is the
worst of these errors over both steps and both simulators in fast mode, which the row judges.
`settle_err_lp_pct` and `settle_err_micro_pct` are the same in low-power and micro-power mode. Each
step's time and error is printed.

The model runs micro-power mode on a 4 ns step, with its output on the same grid. In a scratch
comparison at tt the step times moved by 2 ns at most against the 1 ns step, and Icarus took 8.6 s
in place of 36.8 s.

The step deck runs micro-power mode at reltol=1e-4, as fast mode. The pair of runs at 1e-3 (the
preliminary runs of the same worktree, with everything else as below) and at 1e-4 (the runs below)
gave:

| corner | transistors at 1e-3, up / down (us) | at 1e-4 | settle_err_micro_pct at 1e-3 | at 1e-4 |
|---|---|---|---|---|
| tt | 10.063 / 10.585 | 10.050 / 10.699 | 5.07 | 4.96 |
| ss_cold | 10.962 / 10.992 | 10.957 / 10.953 | 4.80 | 5.17 |
| ff_hot | 9.365 / 10.322 | 9.333 / 10.391 | 9.87 | 9.56 |

The figure moved by 0.37 points at ss_cold, over 1% of the 15% limit, so 1e-3 was not taken. It
would have saved about 14 s a corner.

The bench adds to the sign-off, at each corner, against the bench before these runs: the handover
run in fast mode (10.25 periods, 32 s, about 3.1 s a period), the low-power block runs (16 s) and
handover run (10.25 periods, 31 s), the low-power step pair (14 periods, 24 s, about 1.7 s a period)
and the low-power model runs (17 s). That is about 120 s a corner, 360 s for the three. The whole
bench took 179 to 183 s of CPU a corner in the scratch runs below.

Micro-power mode adds, at each corner, the step pair (14 periods, 36 s, about 2.6 s a period), the
block runs (14 s), the handover run (10.25 periods, 35 s) and the model runs (18 s, of which about
10 s is Verilator's build in its own folder). That is about 103 s a corner, timed from the files of
the tt run below, and about 310 s for the three corners.

## Results

Runs of the worktree of commit a20e2d3 on 2026-12-26, schematic core, each
`signoff sim signoff/ormvel.toml model --corner C --schematic -j 1` (CPU of the whole command, user
and system, from `/usr/bin/time`):

| corner | mode | transistors, up / down (us) | model, up / down (us) | error, up / down | figure | CPU (s) |
|---|---|---|---|---|---|---|
| tt | fast | 0.5713 / 0.8783 | 0.524 / 0.867 | 8.27% / 1.28% | 8.27 | 306 |
| tt | low-power | 2.4155 / 2.7164 | 2.384 / 2.735 | 1.30% / 0.68% | 1.30 | |
| tt | micro-power | 10.050 / 10.699 | 9.552 / 11.072 | 4.96% / 3.49% | 4.96 | |
| ss_cold | fast | 0.9209 / 0.6379 | 1.020 / 0.625 | 10.76% / 2.02% | 10.76 | 303 |
| ss_cold | low-power | 3.1720 / 3.5623 | 3.111 / 3.578 | 1.92% / 0.44% | 1.92 | |
| ss_cold | micro-power | 10.957 / 10.953 | 10.812 / 11.520 | 1.33% / 5.17% | 5.17 | |
| ff_hot | fast | 0.6736 / 0.5601 | 0.670 / 0.588 | 0.54% / 4.98% | 4.98 | 283 |
| ff_hot | low-power | 2.0371 / 2.5774 | 2.001 / 2.549 | 1.77% / 1.10% | 1.77 | |
| ff_hot | micro-power | 9.333 / 10.391 | 8.440 / 10.636 | 9.56% / 2.36% | 9.56 | |

Verilator and Icarus gave the same times to the printed digit. The figures are for the schematic
core and the model as changed here, so they do not compare one to one with the earlier runs below.

The unchanged bench, run at tt on the same worktree with the schematic core, stopped after 131 s of
CPU because its handover run left MICRO open (Design failures). With only the MICRO source added it read 8.27% in fast mode and
3.91% in low-power mode at tt in 204 s. The change therefore costs about 102 s of CPU at tt.

On the fits of the three runs above, the model alone in Verilator gave these errors with the three
rate limits of Equations:

| rate limit | fast, tt / ss_cold / ff_hot | low-power | micro-power |
|---|---|---|---|
| clip, as before | 8.45 / 9.56 / 4.80 | 3.95 / 4.85 / 4.57 | 9.26 / 6.51 / 12.65 |
| tanh | 8.27 / 10.43 / 4.98 | 2.09 / 2.80 / 2.61 | 6.11 / 2.98 / 10.46 |
| soft, as now | 8.27 / 10.76 / 4.98 | 1.30 / 1.92 / 1.77 | 4.96 / 5.17 / 9.56 |

The soft limit lowers the low-power and micro-power errors at every corner, and it raises the
fast-mode figure at ss_cold from 9.56 to 10.76%, which the row still meets.

Micro-power mode reads about 5% at tt and ss_cold, against 1.3 to 1.9% in low-power mode. At ff_hot
its up step settles 0.9 us early (9.56%), and this is not fixed. The held core rises at a nearly
steady 40 kV/s for 3 us in that step at ff_hot, and the switched buffer stays within 3 mV of it,
while the slew run reads 104 kV/s. At tt the rise of a 15 us slew run slowed from 82 kV/s at 0.15 V
to 14 kV/s at 0.56 V (scratch run). In micro-power mode the rate therefore depends on the output
level and on the drive, which one SLEW per direction does not describe.

Not run for this change: the unchanged bench at ss_cold and ff_hot and `make model-thd`.
`bash benches/logic.sh` (0 failures, 0 unknown outputs) and `python3 -m pytest -q tests` ran on
the changed tree.

With the nested compensation of the amplifier note and the extracted core, the clean-clone sign-off
run of commit 402af2e (which ran the fault check `bias_reference_width_model` too, caught) read,
at tt, ss_cold and ff_hot:

| mode | error, worst of the pair (%) | transistors, up / down (us), tt |
|---|---|---|
| fast (the row) | 1.36, 2.01, 1.42 | 0.7066 / 0.6984 |
| low-power | 9.39, 6.93, 5.53 | 1.535 / 1.568 |
| micro-power | 8.58, 7.05, 12.23 | 5.474 / 5.705 |

The fast-mode error fell from 8.27 to 10.76% to under 2.1%, and the low-power and micro-power
errors rose: the up step of low-power mode at tt settles 0.14 us early in the model (1.391 against
1.535 us), and the down step of micro-power mode at ff_hot 0.53 us late (4.82 against 4.30 us). The
model's structure was not changed for the nested compensation; its fit reads the same block runs.
The datasheet gives every parameter.

### Earlier runs

Scratch runs of `signoff sim signoff/ormvel.toml model --corner C` on the working tree of
2026-12-26 (CPU of the whole command):

| corner | mode | transistors, up / down (us) | model, up / down (us) | error, up / down | CPU (s) |
|---|---|---|---|---|---|
| tt | fast | 0.557 / 0.879 | 0.505 / 0.832 | 9.25% / 5.37% | 179 |
| tt | low-power | 2.398 / 2.682 | 2.318 / 2.651 | 3.33% / 1.17% | |
| ss_cold | fast | 0.870 / 0.625 | 0.946 / 0.598 | 8.69% / 4.32% | 183 |
| ss_cold | low-power | 2.812 / 2.860 | 2.691 / 2.858 | 4.30% / 0.07% | |
| ff_hot | fast | 0.693 / 0.565 | 0.682 / 0.576 | 1.61% / 1.87% | 181 |
| ff_hot | low-power | 2.033 / 2.570 | 2.037 / 2.535 | 0.22% / 1.37% | |

Verilator and Icarus gave the same times to the printed digit. The clean-clone sign-off run of
commit c33b235, with the transistor steps run before the fits, read the same step times and errors
(9.25, 8.69 and 1.87% in fast mode, 3.33, 4.30 and 1.37% in low-power mode) in 678 s of wall time
for the three corners, one thread each.

The step deck then moved to reltol=1e-4 in fast mode, as settle runs: at 1e-3 the clock edges
moved OUT 2.0 mV below its mean on the 0.3 V level at ff_hot, so in the clean-clone run of commit
f09a0e3 the transistor up step never stayed within 2 mV and the row read 100% (benches note). At
1e-4 the transistors' fast steps are those of the settle bench, and the clean-clone runs of commits
acba213 and 4f1b5fd read, against the model's unchanged times:

| corner | transistors, up / down (us) | model, up / down (us) | error, up / down |
|---|---|---|---|
| tt | 0.558 / 0.879 | 0.505 / 0.832 | 9.55% / 5.34% |
| ss_cold | 0.873 / 0.631 | 0.946 / 0.598 | 8.43% / 5.30% |
| ff_hot | 0.684 / 0.567 | 0.682 / 0.576 | 0.25% / 1.52% |

The low-power errors were unchanged (3.33, 4.30 and 1.37%). The bench took 755 and 666 s of wall
time for the three corners in those runs. The fitted path-change parameters were:

| corner | mode | CARRY | SHARE | HOLD (ns) |
|---|---|---|---|---|
| tt | fast | 0.0612 | 0.114 | 39.7 |
| tt | low-power | 0.0417 | 0.114 | 130.5 |
| ss_cold | fast | 0.0494 | 0.120 | 55.5 |
| ss_cold | low-power | 0.0328 | 0.120 | 182.5 |
| ff_hot | fast | 0.0762 | 0.107 | 28.2 |
| ff_hot | low-power | 0.0542 | 0.107 | 89.5 |

Before these changes, in the clean-clone sign-off run of commit 99f94d9, the bench compared the
slower step of each side. At ff_hot the model's up step settled in 0.386 us against 0.694 us, 44%
fast, and the row read 8.53% only because the model's down step (0.635 us) met the transistors' up
step.

reltol=1e-3 moved the step pair's settling times by under 1% in fast mode at tt and ss_cold: settle
read 0.555 and 0.879 us, and 0.873 and 0.631 us, for this pair at 1e-4, and 0.560 and 0.879 us, and
0.869 and 0.625 us at 1e-3 (runs of commit a17dbe9). At ff_hot it was not enough (above), so fast
mode now runs at 1e-4.

## Planted circuit fault

`tests/faults/bias_reference_width.patch` draws the bias's VBN reference diode M13 0.5 um wide in
place of 2 um. Every stage current that the bias mirrors becomes about four times its design value,
which raises the input pair's gm and the crossover while the output pole stays. In the sign-off
run of commit 99f94d9 the fault check reran the phase_margin row with the patch applied, and the
loop bench read 48.7, 52.9 and 46.1 deg in fast mode at tt, ss_cold and ff_hot (76.3, 72.2 and 72.4
deg without it), so the row fails as it must.

A scratch model bench run at tt on a patched copy of the working tree of 2026-12-26 fitted GBW 6.53
and 11.7 MHz at 0.1 and 0.3 V (2.52 and 4.54 MHz without the fault), HOLD 10.5 ns (39.7 ns) and
CARRY 0.085 (0.061). The hold shrinks with the bias current that discharges the driver's hold node.
The transistors' fast-mode up step then does not settle within 2 mV before the last two periods of
its level.

No model matches a step that never settles, so the bench runs the transistor steps of every mode
before any fit, and when one of them does not settle it prints that fact and `settle_err_pct =
100.00`, which fails the row, and stops. A run that only failed would be no catch for the fault
check, whereas this figure is. The same slip is therefore also the `[[fault]]`
`bias_reference_width_model`, aimed at `model_settle`; a scratch run of the bench at tt on the
patched copy read 100% after its fast-mode step run alone.

## Long records

Records too long for the transistors use the model. `make model-thd` fits the model at tt through
the model bench and runs it on the THD bench's input (20 kHz, 0.9 Vpp about VDD/2, fast mode) for
20 signal periods, then takes harmonics 2 to 5 over the last 16.

With the one-pole model fitted at tt in the sign-off run of commit 99f94d9 (`model/thd.py` on that
run's `parameters.json`), the model read -60.44 dBc, against -51.18 dBc for the transistors' 57 us
THD run at tt in the same sign-off run. Its only nonlinear terms are the amplifier's variation with
the output level, the slew limits and the clamp, so it leaves out whatever makes the transistors'
distortion, and its figure is not a prediction of the circuit's THD. The run takes about 10 s of
CPU in Verilator. It was not rerun with the present model.

## Design failures

- The first handover run waited four periods before the step. At ss_cold in fast mode the gates'
  difference still wandered from period to period and CARRY read 0.134, against 0.049 after eight
  periods. The deck now waits eight.
- With one 1 ns clock edge, the handover run at tt stopped with "timestep too small" in the clock
  buffer. Its clock now has the front end's segmented edges.
- The first fit let DAMPING run to 20. In low-power mode it then split the pole pair into one pole
  far below the crossover with the zero beside it, which fits a bend of the loop gain near 30 kHz.
  At ss_cold that put the model's low-power steps at 6.30 and 6.36 us against 2.81 and 2.86 us for
  the transistors (124%). DAMPING is now bounded at 2, and the same run's files refitted gave 4.30%.
- The zero's feed-forward lifts OUT by SLEW / (2 pi ZERO) when the first stage starts to slew, so
  the output's largest rate briefly exceeds the fitted slew. The model tests of the slew limit set
  the zero and pole pair far out.
- The handover run named MICRO on the bias and the core but drove it from nothing. MICRO floated to
  about 0.6 V, VBN fell to 38 mV, and the driving path's a stayed open for the whole half period,
  so the unchanged bench stopped at tt with "a of path P does not open and close". The deck now
  drives MICRO from the mode.
- wrdata prints nine digits, and at 105 us in micro-power mode the time points of a clock edge
  printed alike, so the step file failed the check that time increases. The step and handover
  decks print twelve.
- Before the two-run attenuator reading, the micro-power model's levels sat 6 mV off and its step
  pair read 8.37% at tt with the clip (scratch run). The right attenuators alone made it 9.40%,
  because the gain error had hidden part of the rate limit's error.
