# Micro-power mode

Micro-power mode serves ECG-only parts whose converter samples at a 50 kHz clock. SLOW picks it
while FAST is low. ctrl synchronises SLOW like FAST and registers MICRO (SLOW and not FAST) at the
same edge as FASTS, and the bias and the output stage see only FASTS and MICRO, so fast mode is
the same whatever SLOW does (ctrl note).

| FAST | SLOW | mode | CLK | IU at tt |
|---|---|---|---|---|
| 1 | either | fast | 2 MHz | 1 uA |
| 0 | 0 | low-power | 200 kHz | 0.25 uA |
| 0 | 1 | micro-power | 50 kHz | 0.066 uA |

## Circuit

- **Bias.** A stack of four unit cells takes the place of M12A, so IU falls to about a quarter of
  low-power mode's (bias note). The beta multiplier keeps its core current, and the start-up
  is unchanged.
- **Input and gain stages.** They copy IU, so they need no change of their own.
- **Output stage.** R9 and R10 (1.3 mm of rppd each) join the replica leg, and R11 and R12 join the
  two floating legs, so the replica current and the output devices' quiescent current fall about
  four times again. Each segment has a transmission gate (M19 to M26, 2u/0.13u) that bypasses it
  outside micro-power mode. The replica carries two such gates and each floating leg one, so their
  on-resistance cancels as the fast-mode gates' does. Each fast-mode gate spans both the low-power
  and the micro-power segment of its leg, so fast mode sees one gate a leg, as before. The output
  devices carry the load near the rails as in low-power mode, because their gates are driven to
  the rail through the same floating legs.
- **Phase driver.** The hold delay scales with 1/IU: 303 ns at ff_hot, 480 ns at tt and 691 ns at
  ss_cold, well inside the 10 us half period and far beyond the pin's 2 ns time constant.
- **Drawn core.** The new gates are five more units in each transistor row of the output leaf, and
  R9 to R12, 16 rppd segments of 81.25 um each, sit side by side in their own block beside it
  (layout note).

## Results

From the clean-clone sign-off run of commit 402af2e (core extracted with the nested compensation and
R9 to R12 in 16 segments each, bias and phase driver as schematics). Each micro-power row of
`signoff/ormvel.toml` runs at the corners it names; `make micro-power` gives follow, swing and
settle at every corner (the note "Micro-power mode at every corner", run of commit 75f0767:
follower error 1.09 to 4.04 mV, rail gap 4.22 to 12.0 mV, settling 4.58 to 8.89 us, all met).
The settling figures hold for steps whose slew ends before the next rising CLK edge. A step still
slewing at a rising edge leaves OUT a few millivolts off for that whole clock period, so it settles
only after the next period, and such steps were seen to take longer than these figures.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| phase margin, least of five levels (deg) | 81.1 | 81.9 | 80.8 | at least 55 |
| crossover at VDD/2 (kHz) | 108 | 58 | 186 | |
| start-up t_bias (us) | 8.21 | 9.13 | 7.66 | at most 20 |
| hold (ns) | 480 | 691 | 303 | at least 25 |
| g to g gap (ns) | 4.97 | 6.2 | 4.5 | at least 2 |
| r, p, a gap (ns) | 1.9 | 2.5 | 1.6 | at least 1 |
| D margin (ns) | 2.13 | 2.58 | 1.98 | at least 1 |
| noise, `.noise` and kT/C estimate together (uV) | 129.9 | 140.5 | 125.4 | at most 150 (stretch) |
| follower error (mV) | | | 4.04 | at most 20 |
| rail gap (mV) | | | 12.0 | at most 80 |
| settling to 2 mV (us) | | 8.89 | | at most 80 |
| ramp tracking (mV) | 2.93 | | | at most 20 |
| supply current (uA) | 7.66 | | | at most 10, goal 8 |
| READY with SLOW high: OUT's largest move while READY is high (mV) | 0.53 | 0.49 | 0.65 | at most 2 |
| READY with SLOW high: margin (periods) | 3.90 | 3.67 | 4.37 | at least 2 |

The `.noise` part alone reads 101, 115 and 95 uV, and the kT/C estimate 81 uV. Before the nested
compensation (schematic runs of the working tree of commits b6697a2 to d49070d, one bench at a
time with `signoff sim`) the margin read 69.9 to 72.0 deg on the schematic and 62.1 to 66.2 deg on
the extracted core, the crossover at VDD/2 40, 18 and 73 kHz, the follower error 6.58 mV, the rail
gap 17.1 mV, the settling 26.8 us and the ramp 6.39 mV, with the supply at 7.53 uA.

In those schematic runs the follower error at ff_hot was largest at VDD - 0.1 V (6.6 mV against
1.0 to 3.1 mV at the other four levels), where the loop gain is lowest. The ready deck with SLOW
high throughout (power-up in fast mode, then micro-power mode, then fast mode) read 0.29 mV while
READY was high and a margin of 2.82 periods at tt; in micro-power mode OUT settled 14.9 us after
FASTS fell and READY rose at 120 us. The change back to fast mode moved OUT by up to 512 mV,
against 210 mV from low-power mode.

## Supply current by block

`benches/supply_shares.sp` repeats the supply deck with each block fed through its own 0 V source
(`make supply-shares`). In micro-power mode at tt (schematic, run of the working tree of commit
df0e1d6 on 26 December 2026) the blocks draw:

| block | uA | share |
|---|---|---|
| output stage (replica, floating legs, quiescent current of the output devices) | 4.12 | 55% |
| bias | 2.40 | 32% |
| gain stage | 0.68 | 9% |
| input stage | 0.14 | 2% |
| phase driver | 0.11 | 1.4% |
| attenuators (reset charge) | 0.057 | 0.8% |
| ctrl, as the kit cells' transistors | 0.020 | 0.3% |
| bias-good detector | 0.008 | 0.1% |
| all, against the supply deck's 7.54 uA | 7.54 | |

The output stage and the bias take 87%, as planned. The beta multiplier's two core branches, about
1.08 uA each at tt (bias note), are the part of the bias that no mode lowers.

## Mismatch at 70 C

X floats for about 30 us in micro-power mode (from the end of its reset through the pre-charge and
the active period), and junction and switch leakage at 70 C droops it. The common part shows in
settle's `edge_mv`; only the difference between the two attenuators and between P and Q reaches
OUT as a step at half the clock. `make micro-mismatch` runs the ripple deck (VSRC at 0.1 V, the P/Q
step of OUT averaged over four pairs of periods) in micro-power mode at tt and 70 C on 30
fixed-seed samples, outside CI. Its command was run on commit 75f0767 (nested compensation,
R9 to R12 in 16 segments each) on 26 December 2026 with seven runs at a time (extracted core, bias
and phase driver as schematics; 1,852 s of summed wall time over its runs):

| figure | least | largest | sigma |
|---|---|---|---|
| P/Q step `pp_mv` (mV) | 0.080 | 1.23 (sample 30) | 0.30 |
| pre-charge glitch on OUT (mV) | 0.41 | 0.43 | 0.005 |

Three samples read over 1.0 mV (30, 8 and 9: 1.23, 1.16 and 1.11 mV). The same command on commit
4d410ea (the first drawing of R9 to R12) read 0.059 to 1.48 mV, sigma 0.36, and on commit df0e1d6
before the nested compensation 0.046 to 1.82 mV, sigma 0.41; each netlist change moves every
draw. The fast-mode ripple row, 2 mV for every sample at 27 C, read 0.12 to 1.19 mV in the
sign-off run of commit 402af2e, so the worst sample of the longer float at the higher temperature
reads about 0.04 mV more than the worst fast-mode sample at 27 C. The step falls at 25 kHz, far above the ECG band. No row of
micro-power mode judges it.

## Noise

kT/C sampling noise of the attenuators is held for a whole period, so it doubles against
low-power mode: the estimate beside the `.noise` figure is 81 uV over 0.5 Hz to 10 kHz. The noise
row of micro-power mode judges the root sum of both, 130 uV at tt from the figures above.
