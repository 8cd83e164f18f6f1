# model

`model/ormvel_model.sv` is the buffer in real numbers. It runs the same source in Verilator and in
Icarus, on a fixed 1 ns step, with ctrl's RTL giving it D and FASTS.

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
u with its dominant pole,

    du/dt = 2 pi GBW (vd - u / GAIN)

limited to +SLEW_UP and -SLEW_DOWN, followed by the zero of Rc and Cc and the pole pair above the
crossover,

    OUT'' + 2 DAMPING wn OUT' + wn^2 OUT = wn^2 (u + u' / wz)

with wn = 2 pi NATURAL and wz = 2 pi ZERO. OUT is clamped to GAP from each rail. The amplifier's
parameters are given at two output levels (LEVEL_LO, LEVEL_HI) and interpolated linearly in OUT
between them. Both stages are integrated in eight implicit steps a nanosecond. Every parameter has
a fast and a low-power value, selected by FASTS. A plusarg of the parameter's name sets it at run
time, so one build serves every corner. The defaults in the source are round values of the right
size, which the logic bench runs on; the model bench fits every parameter of both modes.

## Fit

`model/blocks.sp` runs the core with the attenuators held in one phase, as the loop bench does.
`model/handover.sp` runs the core with its bias and phase driver on a clock, with the loop open:
the minus attenuator takes FB from a source 80 mV below the pin, which steps to the pin just after
the ninth rising edge. `model/fit.py` reads both, once in each mode:

| parameter | block run | fit |
|---|---|---|
| ATT_POS, ATT_NEG | `.ac` with the loop closed, G+ / INP and G- / OUT at 1 MHz | magnitude |
| GAIN, GBW, ZERO, NATURAL, DAMPING | loop gain by voltage injection, 10 Hz up to four times the crossover or 5 MHz | least squares on the complex logarithm, over ATT_NEG (1 - CARRY) |
| SHARE | the same loop gain at 100 MHz, where it is the divider of the attenuator's input against OUT's load | \|L\| / (1 + \|L\|) |
| CARRY | handover run, the gates' difference late in the period before the step (vh), the first after it (d1) and the next (d2) | (d1 - d2) / (vh - d1) |
| HOLD | handover run, the driving path's a line open after each falling edge, from the period before the step on | mean |
| SLEW_UP, SLEW_DOWN | 0.1 V to 1.1 V step and back, loop closed | largest rate over 20 ns |
| OFFSET | operating point at each level | solved from the model's own loop |
| GAP | operating points with VSRC at 0 V and at VDD | larger distance from a rail |

The amplifier is fitted at OUT = 0.1 V and 0.3 V, the output levels of the step pair that the bench
compares (design review, fault 11). The attenuators are read with the loop closed because G+ and G-
then move together and bootstrap the input pair's gate capacitance on both sides.

The CARRY formula follows from the equation for G: d1 = (1 - c) d + c vh and d2 = (1 - c) d + c d1,
with d the rest value. The fit fails unless the gates' difference moved by 5 mV at the step, CARRY
lies in [0, 0.5), and the hold times of the edges agree within 20%.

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
warm-up of the ripple deck (six periods in low-power mode). Each level lasts 3 us in fast mode and
four periods in low-power mode. A transistor step that does not settle before the last two periods
of its level, which give its final value, sets `settle_err_pct` to 100% and ends the bench (see
Planted circuit fault). The bench then runs both block decks and fits, in fast mode in the run
folder and in low-power mode in `low_power/`. The model runs in both simulators on each transistor
run's own VSRC, with the clock on the same phase, and `benches/waveform.py` measures all of them
with settle's function. A model step that does not settle is an error and fails the run.

Each step of the model is compared with the same step of the transistors. `settle_err_pct` is the
worst of these errors over both steps and both simulators in fast mode, which the row judges, and
`settle_err_lp_pct` is the same in low-power mode. Each step's time and error is printed.

The bench adds to the sign-off, at each corner, against the bench before these runs: the handover
run in fast mode (10.25 periods, 32 s, about 3.1 s a period), the low-power block runs (16 s) and
handover run (10.25 periods, 31 s), the low-power step pair (14 periods, 24 s, about 1.7 s a period)
and the low-power model runs (17 s). That is about 120 s a corner, 360 s for the three. The whole
bench took 179 to 183 s of CPU a corner in the scratch runs below.

## Results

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

No model matches a step that never settles, so the bench runs the transistor steps of both modes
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
CPU in Verilator.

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
