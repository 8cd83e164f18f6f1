# model

`model/ormvel_model.sv` is the buffer in real numbers. It runs the same source in Verilator and in
Icarus, on a fixed 1 ns step, with ctrl's RTL giving it D and FASTS.

## Equations

Each attenuator has two paths. The path that D selects drives its G node, and since its charge was
reset at VDD in its idle period,

    G = VDD + ATT (A - VDD)

where ATT = C1 / (C1 + C2 + Cp) includes the parasitic capacitance at X. A follows IN, except for
HOLD seconds after each falling clock edge, when the driving path's A is held and so is G. The
amplifier sees vd = G+ - G- + OFFSET and its output v obeys one dominant pole,

    dv/dt = 2 pi GBW (vd - v / GAIN)

limited to +SLEW_UP and -SLEW_DOWN and clamped to GAP from each rail. GAIN and GBW are given at two
output levels (LEVEL_LO, LEVEL_HI) and interpolated linearly in v between them. Each step solves the
loop through SCBA - in closed form, so the result does not depend on the step for loop time
constants down to a few nanoseconds. Every parameter has a fast and a low-power value, selected by
FASTS. A plusarg of the parameter's name sets it at run time, so one build serves every corner.
The defaults in the source are round values of the right size (GBW 3 MHz fast and 0.8 MHz
low-power, slew 1.5 and 0.4 V/us). The model bench overrides the fast-mode ones with its fit, and
the logic bench runs on the defaults, which only need to settle well within READY's count; the
low-power parameters are not fitted by any bench yet.

## Fit

`model/blocks.sp` runs the core with the attenuators held in one phase, as the loop bench does, and
`model/fit.py` reads its output:

| parameter | block run | fit |
|---|---|---|
| ATT_POS, ATT_NEG | `.ac` with the loop closed, G+ / INP and G- / OUT at 1 MHz | magnitude |
| GAIN | loop gain by voltage injection, at 10 Hz | loop gain over ATT_NEG |
| GBW | the same loop gain | unity crossing over ATT_NEG |
| SLEW_UP, SLEW_DOWN | 0.1 V to 1.1 V step and back, loop closed | largest rate over 20 ns |
| OFFSET | operating point at each level | solved from the model's own loop |
| GAP | operating points with VSRC at 0 V and at VDD | larger distance from a rail |

GAIN and GBW are fitted at OUT = 0.1 V and 0.3 V, the output levels of the step pair that the bench
compares (design review, fault 11). The attenuators are read with the loop closed because G+ and G-
then move together and bootstrap the input pair's gate capacitance on both sides. With the loop
broken, G- / FB read 0.3153 against 0.3199 for G+ / INP at tt, a 1.5% gain error that the follow
bench does not show. Closed, they read 0.3199 and 0.3204.

## Bench

`model/bench.py` is the command bench `model`. At its corner it runs `model/blocks.sp`, fits, and
runs `model/steps.sp`: the 0.1 V to 0.3 V pair of the settle bench on the whole buffer in fast mode,
after the 14-period warm-up of the ripple deck. That pair was the slowest of settle's three at every
corner in the sign-off run of commit ec04b03, and again in that of commit 70625d2. The model then runs in both simulators on the
transistor run's own VSRC, with the clock on the same phase, and `benches/waveform.py` measures all
three with settle's function. `settle_err_pct` is the worse simulator's error on the settling time
of the pair, which is the later of its two steps, as settle judges it. Each step's time is printed
beside it.

The clean-clone sign-off run of commit 99f94d9 gave:

| corner | transistors, up / down (us) | model, up / down (us) | error | GBW at 0.1 / 0.3 V (MHz) | slew up / down (V/us) |
|---|---|---|---|---|---|
| tt | 0.555 / 0.879 | 0.538 / 0.788 | 10.37% | 2.51 / 4.86 | 2.75 / 4.17 |
| ss_cold | 0.869 / 0.625 | 0.955 / 0.676 | 9.96% | 3.84 / 2.09 | 1.70 / 1.98 |
| ff_hot | 0.694 / 0.571 | 0.386 / 0.635 | 8.53% | 2.93 / 7.27 | 4.51 / 6.95 |

Verilator and Icarus gave the same times to the printed digit. Note that at ff_hot the model's
up step settles in 0.386 us against 0.693 us, so the row is met there only because the pair's
slower step differs between the two. The transistors' up step carries a slow tail that one pole
does not have, most likely the pole-zero doublet that Rc leaves near the crossover. A doublet in
the model would be the next step.

In that run the bench took about 100 s a corner: the transistor pair at reltol=1e-3, the block runs
(18 s in a scratch run) and the Verilator build (7 s).

## Planted circuit fault

`tests/faults/bias_reference_width.patch` draws the bias's VBN reference diode M13 0.5 um wide in
place of 2 um. Every stage current that the bias mirrors becomes about four times its design value,
which raises the input pair's gm and the crossover while the output pole stays. In the sign-off
run of commit 99f94d9 the fault check reran the phase_margin row with the patch applied, and the
loop bench read 48.7, 52.9 and 46.1 deg in fast mode at tt, ss_cold and ff_hot (76.3, 72.2 and 72.4
deg without it), so the row fails as it must. A scratch model bench run at tt on a patched copy of
the working tree before commit 732539d fitted:

| parameter | without the fault | with the fault |
|---|---|---|
| GBW at 0.1 / 0.3 V | 2.51 / 4.86 MHz | 14.5 / 19.4 MHz |
| GAIN at 0.1 / 0.3 V | 3197 / 6015 | 5152 / 9343 |
| slew up / down | 2.75 / 4.17 V/us | 18.1 / 26.1 V/us |
| ATT_POS / ATT_NEG | 0.3199 / 0.3204 | 0.3206 / 0.3210 |
| OFFSET | -0.77 mV | -0.69 mV |

With the fault the transistors' step pair never settled within its 3 us levels (settled time read as
3 us), while the model, fitted from the same faulty blocks, settled in 0.16 us, so model_settle
read 94.8% there. That the model can't ring is expected of one pole; the row the fault is meant to
fail is phase_margin.

## Long records

Records too long for the transistors use the model. `make model-thd` fits the model at tt through
the model bench and runs it on the THD bench's input (20 kHz, 0.9 Vpp about VDD/2, fast mode) for
20 signal periods, then takes harmonics 2 to 5 over the last 16.

With the parameters that the model bench fitted at tt in the sign-off run of commit 99f94d9
(`model/thd.py` on that run's `parameters.json`), the model read -60.44 dBc, against -51.18 dBc for
the transistors' 57 us THD run at tt in the same sign-off run. Its only nonlinear terms are GAIN and
GBW varying with the output level, the slew limits and the clamp, so it leaves out whatever makes
the transistors' distortion, and its figure is not a prediction of the circuit's THD. The run takes
about 10 s of CPU in Verilator.
