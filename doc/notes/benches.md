# benches

The transient benches run the whole buffer with the real bias, the phase driver and both
attenuators. They share `benches/frontend.inc` for the supplies, clock, reset, source and load, and
each deck includes one of two views of ctrl after it:

| view | file | decks |
|---|---|---|
| the Yosys netlist's kit cells in Icarus, through ngspice's d_cosim, behind `adc_bridge` inputs and `dac_bridge` outputs into `sg13g2_buf_1` | `build/ctrl/ormvel_ctrl_cosim.spice` | ramp, follow, swing, offset, ripple, settle, thd, the model bench's steps |
| the kit cells' transistors | `build/ctrl/ormvel_ctrl.spice` | supply, since its row counts ctrl's current; `ctrl_check.sp` |

The `.ac` and `.noise` benches share `benches/held.inc`, which holds the phases in one state and
leaves ctrl out.

## Failures met

**Timestep too small at random.** The first full sign-off run stopped six of the roughly one
hundred transient runs that it finished with "timestep too small" at a 2.5e-20 s step, with ngspice
naming CLK, the clock buffer's inner node or INP. Three offset samples that stopped during power-up
then printed 0 mV from a window that had never been simulated. The sign-off command marks such a run
as failed. Most stops fell halfway through a rising or falling edge of the clock source, the rest
during the supply ramp, at times that moved with the mismatch seed.

Tolerances did not cure it. A lower gmin, a tighter abstol, vntol or trtol, another linear solver,
pivot tolerances, trapezoidal or backward-Euler integration, a 1 or 2 ns step limit, and a source
resistance before the clock buffer each moved the stops but left them in. A reduced deck (the
clock buffer driving the three flip-flops of ctrl, 10 MHz, 2000 edges) showed the cause. It stopped
within a few hundred edges whenever a flip-flop toggled, and never with the flip-flops' D held or
with inverters as the load. The step grew into the middle of the source's 1 ns edge, Newton failed
there as the flip-flop switched, and every smaller step from the same point failed too.

The fix is in `benches/frontend.inc`. The clock source is ten pulse sources in series, each
rising and falling by VDD/10 in 100 ps, one after the other, so its edges are still 1 ns long but
have ten corners each. The supply and FAST ramps are 10 ns segments. Every corner is a breakpoint,
after which ngspice restarts with a small step, so no step reaches far into a transition. A reduced
deck with the same edges as a repeated PWL ran 2000 edges clean with one and with three
flip-flops. Sixty power-up runs with different mismatch seeds stopped once with the single-segment
ramp and never with the segmented one. The repeated PWL itself then stopped two low-power offset
samples exactly one rounding step before a period boundary, where its last point and the next
period's first point fall together, so it gave way to the pulse sources. With them, all 30
low-power offset samples and the four stopped runs that we tried again (ramp at ss_cold and ripple
sample 26 in fast mode, offset sample 5 in low-power mode, settle at ff_hot) went through.
We also moved to `reltol=1e-4` and kept a 1 Tohm shunt on every
node (`rshunt=1e12`). Neither was enough alone. The shunt is 1 pA at 1 V and droops a held 1.5 pF
node by about 3 uV in a 5 us low-power period.

**Ripple read as the difference of period means.** See the second review in the design review
table. The measure now subtracts OUT one clock period later, point by point, averages over eight
P/Q pairs and takes the largest magnitude.

## Run time

The whole buffer costs about 6 s of CPU a fast-mode clock period at reltol=1e-4, so the length of
each run and its tolerance set the sign-off time. Every change below was measured as a pair of
runs on one frozen copy of the schematic netlists, at tt unless a corner is named.
Mismatch samples are those of signoff's seeds 1 and 2.

**Options.** signoff writes its `[spice] options` at the top of the run, and the deck's own
`.option` lines come after them. ngspice keeps the last value of an option, so a deck that sets
`.option reltol=1e-3` after including `frontend.inc` runs at 1e-3 whatever the configuration says.
`frontend.inc` keeps `method=gear reltol=1e-4 rshunt=1e12`, and decks that give no reltol of their
own stay at 1e-4. The segmented clock edges and supply ramps are unchanged.

**Warm-up.** After power-up OUT sits at the upper rail until the bias, FASTS and then the gain
stage's charging of Cc have all happened. The period means of OUT - VSRC in the offset deck (VSRC
at VDD/2, reltol=1e-3) were:

| run | period 7 | period 8 | period 9 | period 10 | steady pair |
|---|---|---|---|---|---|
| tt, fast, sample 1 | -6.36 mV | -0.740 mV | -0.626 mV | -0.785 mV | -0.785, -0.625 mV |
| ss_cold, fast, nominal | 78 mV | -7.38 mV | -0.88 mV | -1.25 mV | -1.25, -1.23 mV |

| run | period 1 | period 2 | period 3 | period 4 | steady pair |
|---|---|---|---|---|---|
| tt, low-power, sample 1 | 214 mV | -17.9 mV | -1.244 mV | -1.485 mV | -1.485, -1.246 mV |
| ss_cold, low-power, nominal | 309 mV | -14.0 mV | -1.131 mV | -1.120 mV | |

So `frontend.inc` gives `warm`, 10 periods in fast mode and 3 in low-power mode, and the decks
measure after it. Two or three periods are not enough in fast mode. Once settled, OUT repeats every
P/Q pair of periods, so a mean over one pair equals the mean over eight.

**Step limit.** In low-power mode tmax is 50 ns, a hundredth of the period as in fast mode. It saves
15% at reltol=1e-3 (offset, 51 s against 44 s) and 7% at 1e-4 (settle), where the truncation error
sets most steps.

**Pairs.** CPU seconds are per run.

| bench, run | before | after | figure before | figure after |
|---|---|---|---|---|
| offset, fast, sample 1 | 16 periods, mean 8 to 16, 1e-4: 75 s | 12 periods, mean 10 to 12, 1e-3: 32 s | -0.7008 mV | -0.7053 mV |
| offset, low-power, sample 1 | 16 periods, 1e-4, tmax 20 ns: 88 s | 5 periods, mean 3 to 5, 1e-3, 50 ns: 15 s | -1.3660 mV | -1.3628 mV |
| ripple, sample 1 | 26 periods, 1e-4: 123 s | 26 periods, 1e-3: 70 s | pp 0.9735 mV | pp 0.9790 mV |
| ripple, sample 2 | 26 periods, 1e-4: 133 s | 26 periods, 1e-3: 73 s | pp 0.1579 mV | pp 0.1456 mV |
| ramp, fast | 112 periods, 1e-4: 557 s | 108 periods, 1e-3: 283 s | 6.030 mV | 5.931 mV |
| ramp, low-power | 112 periods, 1e-4, 20 ns: 618 s | 53 periods (50-period ramp), 1e-3, 50 ns: 152 s | 3.099 mV | 3.876 mV |
| thd | 60 us, 1e-4: 594 s (150 us took 1,290 s in CI) | 60 us, 1e-3: 320 s | -53.008 dBc | -53.01 dBc |
| swing, fast | 24 periods, 1e-4: 120 s | 24 periods, 1e-3: 63 s | 18.489 mV | 18.495 mV |
| swing, low-power | 24 periods, 1e-4, 20 ns: 140 s | 24 periods, 1e-3, 50 ns: 70 s | 6.483 mV | 6.481 mV |
| supply, fast | 16 periods, mean 8 to 16, 1e-4: 76 s | 12 periods, mean 10 to 12, 1e-3: 32 s | 69.861 uA | 69.731 uA |
| supply, low-power | 16 periods, 1e-4, 20 ns: 98 s | 5 periods, mean 3 to 5, 1e-3, 50 ns: 15 s | 21.647 uA | 21.643 uA |

Details behind the table:

- Offset at reltol=1e-3 alone moved sample 1 by 0.0014 mV (fast) and 0.0003 mV (low-power), and
  tmax 50 ns moved the low-power sample by a further 0.0003 mV. Sample 2 read -16.365 against
  -16.375 mV (fast) and -14.362 against -14.361 mV (low-power) for the old and new windows.
- Ripple's pp_mv moved by 0.006 and 0.012 mV at reltol=1e-3. The printed precharge_glitch_mv is a
  peak and reads lower at 1e-3 (0.891 against 0.726 mV, 0.652 against 0.459 mV), so a review of
  the glitch itself should run at 1e-4. The eight pairs of a 26-period run start at period 8.25.
  Four pairs after the 10-period warm-up (20 periods) gave 0.9720 and 0.1299 mV at 1e-4, the
  latter 0.028 mV under the eight-pair value, which still holds some start-up in its first pair.
- The fast ramp's peak lies at the window's opening (VSRC = 0.107 V), where the start-up still
  shows. Starting the ramp after three or four periods at 0 V read 5.819 and 5.876 mV against
  5.931 mV, so fast mode keeps eight. At ss_cold three and eight periods agreed within 0.01 mV.
  The low-power peak lies near the top of the window, and at 1e-3 and 50 ns it read 0.2 mV lower
  over the same 100-period ramp (2.879 mV), the peaks of the clock-edge glitches being resolved
  less. The 50-period low-power ramp read 3.876 mV at tt and 4.643 mV at ss_cold.
- THD over one signal period from 10 us read -53.008 dBc at both reltol=1e-4 (60 us run, 594 s)
  and 1e-3. In a 110 us run at 1e-3 it read -53.008, -52.996 and -53.008 dBc for single periods
  from 10, 50 and 60 us, and -53.008 dBc over two periods from 10 us.
- Swing's OUT still creeps toward the rail at the end of each 12-period level (about 2 mV a
  period in fast mode), so the levels keep their length.
- `phase_timing` and `startup` are unchanged. Each of their runs takes under a minute.

The settle and follow decks were measured the same way:

| run | before | after | figure before | figure after |
|---|---|---|---|---|
| settle, fast | 1e-4: 397 s | 1e-3: 211 s | 0.6361 us | 0.6364 us |
| settle, low-power | 1e-4, 20 ns: 351 s | 1e-4, 50 ns: 325 s | 2.3749 us | 2.3714 us |
| settle, low-power | 1e-4, 20 ns: 351 s | 1e-3, 50 ns: 180 s | 2.3749 us | 2.398 us |
| settle, fast, ff_hot | 1e-4: 406 s | 1e-3: 225 s | 3.637 us | 3.637 us |
| follow, fast | 1e-4: 215 s | 1e-3: 117 s | 1.5043 mV | 1.5012 mV |

In the settle pairs no single step moved by more than 0.004 us (fast) or 0.03 us (low-power). At
ff_hot both runs are held up by the clock-edge excursions at VDD - 0.3 V and VDD - 0.1 V, and those
read lower at 1e-3 (3.471 against 3.588 mV, 2.252 against 2.315 mV), so a settle figure that
depends on an excursion near the 2 mV band needs its 1e-4 run. In
follow, every level settled within 0.003 mV of its final mean two periods after its step, in fast
mode at 1e-4 and in low-power mode at 1e-3 with 50 ns. The first level of follow, whose window
starts at period 8 in fast mode, still holds start-up (period 8 read -1.177 mV against -0.827 mV
later at tt), and at ss_cold period 8 of the offset deck was 6 mV from its final value.

**Back to reltol=1e-4.** The pairs above were taken on the schematic core. The first whole sign-off
run with the extracted core and the benches at 1e-3 (clean clone of commit 638fb93) stopped four
runs with "timestep too small" on INP at a clock edge: ramp at tt in fast mode, offset samples 2 and
one more in low-power mode, and ripple sample 30. A crossing run of follow at 1e-3 had stopped the
same way. Every deck is back at 1e-4, and the shorter runs, the 50 ns step limit in low-power mode
and the warm-up stay. The warm-up itself grew to 14 periods in fast mode and 5 in low-power mode while
Cc was 3.5 pF, because OUT left the upper rail later after power-up. Cc is back at 2.5 pF and the
longer warm-up was kept, which costs CPU in every fast-mode run.

**trtol instead of reltol.** reltol sets both Newton's tolerance and the truncation-error bound.
trtol (the kit's default is 7) scales the truncation-error bound alone, so a larger one lets the
step grow between edges while Newton converges as tightly as before. Pairs on copies of the runs of
the clean-clone sign-off of commit 7654755 (extracted core, tt, fast mode unless named):

| run | trtol 7 | trtol 20 | trtol 50 | trtol 100 | trtol 200 |
|---|---|---|---|---|---|
| ripple sample 1, pp_mv | 1.2437 (131 s) | 1.2426 (104 s) | 1.2422 (93 s) | 1.2398 (76 s) | 1.2360 (54 s) |
| ripple sample 1, precharge_glitch_mv | 0.8732 | 0.8710 | 0.8689 | 0.8642 | 0.8762 |
| settle, ts_us | 0.7686 (373 s) | 0.7719 (295 s) | 0.7703 (235 s) | 0.7697 (202 s) | 0.7711 (163 s) |
| settle, edge_mv | 1.1159 | 1.1162 | 1.1144 | 1.1246 | 1.1213 |
| ramp, err_mv | 10.517 (about 600 s) | | | | 10.541 (275 s) |
| thd, thd_dbc | -51.19 (682 s) | | | | -51.19 (294 s) |
| offset sample 2, low-power, vos_mv | -2.4295 (42 s) | | -2.4311 (27 s) | | |
| offset sample 3, fast, vos_mv | 3.2534 | | | | 3.2329 |
| supply, idd_ua | 74.257 | | | | 74.217 |
| swing, gap_mv | 11.486 | | | | 11.481 |
| startup at ss_cold, t_bias_us | 8.585 | | | | 8.585 |

At trtol=200 the `phase_timing` deck, whose clock has one 1 ns edge, failed: its divider missed the
toggle at the second clock edge, so D ran a period out of step and `d_margin_ns` read -997.9. At 50
and 100 it toggled at every edge and the gaps moved by 0.05 ns at most, so that deck runs at 50.

At trtol=100 the settle deck at ff_hot in fast mode (commit be34975) stopped with "timestep too
small" on CLK 1.6 ns after the source's falling edge at 2.375 us, where the clock buffer switches;
at 7, 20 and 50 the same deck went through, and more Newton iterations (itl4 of 40 or 100) did not
help. Ten more sources of zero amplitude in series with the clock now add a breakpoint every
200 ps for 2 ns after each edge, and with them the deck went through at trtol=100, the whole settle
run included. The breakpoints cost part of the gain. CPU seconds of ripple sample 1 (24 periods)
against 131 s at trtol 7:

| trtol | without the breakpoints | with them |
|---|---|---|
| 50 | 93 s | 100 s |
| 70 | | 87 s |
| 100 | 76 s | 88 s |

Its pp_mv read 1.2413, 1.2399 and 1.2361 mV with the breakpoints at 50, 70 and 100. The clean-clone
sign-off of commit 1254384 ran at trtol=70 with the breakpoints and no run stopped (151 transient
runs, 9,637 s of user CPU). `make crossings` on the same commit then stopped two of its 70 runs:
swing at ss, 70 C, 1.08 V in low-power mode, on INP 3.5 ns after a rising edge, and `phase_timing`
(trtol=50, its own clock of one 1 ns edge) at ff, 70 C, 1.08 V in low-power mode, on CLK. The swing
run went through at trtol 50 and 30, and with the breakpoints stretched to 5 ns; the phase_timing
run went through at trtol 20. The buffer's decks therefore run at trtol=50 with the breakpoints,
and `phase_timing` at 20.

To pay for the lower trtol, those decks solve with KLU, which ngspice offers for transient and AC
but not for noise, so it is set in `frontend.inc` and `phase_timing.sp` and not in the
configurations. On ripple sample 1 (commit 1254384, 24 periods, 10 ns step limit):

| trtol | sparse solver | KLU |
|---|---|---|
| 50 | 85.8 s, pp_mv 0.3988 | 81.0 s, pp_mv 0.3988 |
| 70 | 78.9 s, pp_mv 0.4015 | 72.7 s, pp_mv 0.4015 |

`loop` gave the same margins with KLU (76.32 deg at tt in fast mode). The THD run is 57 us, one
signal period from 7 us.

**Reset edge.** A scratch run of the offset deck at ff_hot (no mismatch, 24 periods) stopped with
"timestep too small" at the release of RST_N, on the clock buffer's inner node. RST_N now rises in
ten 100 ps segments like the clock, and the same run went through.

**Warm-up, again.** Period means of OUT - VSRC in the offset deck on the extracted core (no
mismatch, trtol 7, Cc 2.5 pF, Rc 37 kohm) were steady within 0.15 mV from period 9 at tt, 12 at
ss_cold and 7 at ff_hot in fast mode, and from period 4 at every corner in low-power mode. In the
ripple deck (VSRC at 0.1 V, samples 1, 7 and 30) they were steady from period 10. The fast-mode
power-up is the bias (FASTS rises at period 3 after RST_N at period 2, and VBN and VBP take two
more periods at ss_cold) and then the first stage slewing Cc with its 1 uA tail. `warm` is now 12
periods in fast mode and 4 in low-power mode; `warm_tt` (10 and 4) serves the decks whose rows are
judged at tt alone: offset, ripple and supply. The ramp now stops one period after VSRC passes
VDD - 0.1 V, where its window closes, instead of at VDD.

**Ripple read start-up (failure).** The first clean-clone run of these cuts (commit bc6a9ab) failed
the ripple row: sample 4 read 2.11 mV against 2 mV. The deck then ran warm_tt + 10 = 20 periods, so
its four P/Q pairs began at period 10.25. With VSRC at 0.1 V, OUT comes down from the upper rail and
creeps the last millivolts; sample 4's period means were -4.24, -1.88, -1.12 and -0.96 mV from
period 10, and its first pair alone differed by 6.5 mV. The warm-up had been chosen from nominal
runs at VDD/2 and three samples at 0.1 V. The deck now runs 24 periods, so the pairs begin at period
14.25; sample 4 then read 0.316 mV, and the 30 samples 0.055 to 0.900 mV (commit ec04b03).

**Offset warm-up checked on the largest samples.** The offset deck waits 10 fast periods at VDD/2.
Sample 24 in fast mode (-10.873 mV, the largest of run ec04b03) read -10.872 mV with its window moved
four periods later, and sample 1 in low-power mode 4.0795 against 4.0798 mV.

The closing figures of run time are in the README.

**reltol=1e-3 again, for READY.** READY's count added three flip-flops and ten gates to ctrl, and a
flip-flop costs as much CPU as an analog device whether it switches or not: ripple sample 1 took
78.7 s with the old ctrl and 107.9 s with the new one, and the same 118 s with five extra
flip-flops whether they toggled, saw only the clock or saw no clock at all. The stops of the first
whole run at 1e-3 came with one-segment clock edges, before the cure above. Pairs on the runs of
commit a17dbe9 at 1e-3 against 1e-4:

| bench | run | 1e-4 | 1e-3 | CPU s, 1e-4 / 1e-3 |
|---|---|---|---|---|
| ripple | samples 1, 2, 3 | 0.3988, 0.0875, 0.3445 mV | 0.4044, 0.1196, 0.3205 mV | 80 / 50 |
| offset | fast samples 1, 2 | 4.333, -2.577 mV | 4.264, -2.686 mV | 39 / 25 |
| offset | low-power sample 1 | 4.080 mV | 4.082 mV | 24 / 15 |
| follow | ff_hot fast | 2.124 mV | 2.152 mV | 143 / 85 |
| ramp | ss_cold fast | 9.001 mV | 8.977 mV | 357 / 214 |
| ramp | tt low-power | 4.226 mV | 4.114 mV | 185 / 119 |
| swing | ss_cold fast | 11.907 mV | 11.911 mV | 122 / 77 |
| thd | tt fast | -51.22 dBc | -51.14 dBc | 372 / 239 |
| settle | tt fast, ts_us / edge_mv | 0.879 us / 0.468 mV | 0.879 us / 0.648 mV | 220 / 137 |
| settle | ss_cold fast, ts_us / edge_mv | 0.873 us / 0.451 mV | 0.869 us / 0.387 mV | 228 / 137 |

Every judged figure moved by under 2% of its limit, so those decks set `.option reltol=1e-3` after
including the front end. settle does so only in low-power mode: in scratch runs of the whole deck
at 1e-3 with the new ctrl, its fast-mode edge_mv, a printed peak of a fraction of a millivolt, read
0.91 and 1.86 mV at tt and ff_hot, against 0.47 and 0.58 mV at 1e-4, while the low-power runs read
0.46, 0.41 and 0.52 mV against 0.47, 0.46 and 0.51 mV and their ts_us moved by under 1%.

**Options by mode (failure).** The first try set settle's tolerance with `.option reltol={fast >
0.5 ? 1e-4 : 1e-3}`. A deck with that line alone runs at 1e-3 in low-power mode, but ngspice
applies a braced option before the plain `.option` lines of the header and the front end, which
then win: the clean-clone run of commit 521bc1b ran every settle run at 1e-4 (300 to 320 s each).
An `.if` around `.option` lines does not work either. The decks now set such options in their
control section before `run` (`option reltol=1e-3`), which a scratch deck showed in force after
the run.

**Stops at 1e-3 (failure).** The clean-clone run of commit 732539d stopped two runs, ramp and swing
at ss_cold in fast mode, both with VSRC at 0 V and both at 1.12845 us with "timestep too small" on
INP. That is 3.5 ns into the first rising clock edge after reset, just past the last breakpoint of
the front end. A 2 us cut of the ramp run stopped there again in 10 s, and passed with the
breakpoints carried on to 5.7 ns, with trtol=20 or 30, or with reltol=5e-4. Whole ramp runs at
ss_cold in fast mode took 353, 335, 317 and 322 s and read 8.990, 8.984, 8.975 and 8.988 mV, so
ramp and swing now run at reltol=1e-3 with trtol=30 (swing 110 s, 11.911 mV). The same run showed
that three flip-flops more in ctrl shift every mismatch draw: offset sample 1 read 4.333 mV on
commit a17dbe9 and -0.077 mV here, so samples can't be compared across that change.

**Mode-change clock (failure).** The first `benches/mode_change.sp` switched the clock with a B
source choosing between two pulse sources. It stopped with "timestep too small" in the clock
buffer at the tenth rising edge, as the one-segment edges of the first sign-off run did. The deck
now builds each clock train from the front end's ten 100 ps segments and breakpoint sources, with
ngspice's pulse count ending the old train, and its reset and mode edges in ten segments too.

**Control-language traps (failures).** Three slips of the new decks each failed a first run:
- `model/blocks.sp` wrote one rail level of two: a `let` vector belongs to the plot of the analysis
  that was current, so after the second `op` the first value was gone. Each level is now written out
  right after its own `op`.
- A file name `ac_loop_$index.txt` came out as `ac_loop_`: ngspice read the variable name up to the
  end of the word. The files now have no suffix after the variable.
- `round()` is not a function in ngspice's parameter expressions, so `benches/mode_change.sp` stopped
  with a fatal error; it now uses `floor(x + 0.5)`.

## ctrl in Icarus

ctrl's six flip-flops and ten gates are about 250 of the 510 MOS devices of a whole-buffer run, and
PSP evaluations set the cost whether a device switches or not. With ctrl replaced by sources (a
pulse on D through a kit buffer, FASTS held), the supply deck at tt in fast mode took 26.3 s against
47.6 s, so ctrl costs about half of every run.

A first d_cosim view of the RTL cost more, not less: 74.0 s and 13,277 accepted time points against
4,807. Its log said why: "Reducing trtol to 1 for xspice 'A' devices". ngspice sets trtol to 1 for
the whole circuit once any XSPICE device is present, which a plain XSPICE ctrl (the earlier pair
that measured 240 to 258 s on `follow`) met as well. The control-language variable `xtrtol`
overrides it, and with `set xtrtol=50` the same deck took 25.5 s and 4,837 time points. Slower
bridge edges (1 ns) or no output buffers changed nothing while trtol was 1 (70.3 and 65.5 s).
The front end now sets `xtrtol` in a control section of its own, which ngspice runs before the
deck's, and a deck that changes trtol sets `xtrtol` with it (ramp and swing in fast mode).

The view runs the synthesised netlist, not the RTL, on the kit's Verilog cell models, compiled by
`make ctrl` with a timescale of its own. Its outputs leave through `dac_bridge` edges of 0.1 ns
into kit buffers, so D reaches the phase driver some tenths of a nanosecond earlier than from the
transistor flip-flop; `phase_d_margin` is measured on its own divider and does not see this.

**Frozen divider (failure).** The first d_cosim view gave its input bridges an unknown band of
20 mV about VDD/2. Offset sample 3 at tt in fast mode then read -61.8 mV: D stayed low for the
whole run while FASTS rose, so the phases never changed. An analog time point had fallen inside the
band on RST_N's 1 ns edge, the bridge passed an unknown to the flip-flops' reset, and the divider,
whose input is its own inverted output, kept the unknown for good. The bridges now switch at VDD/2
with no band, and the same sample read -5.21 mV. Each whole-buffer deck now fails when D has not
toggled after reset, so a frozen ctrl can no longer pass for a figure. The bridges' 0.3 ns delay
stands for the flip-flops' clock-to-output time (0.24 ns at tt on transistors).

Pairs on the working tree of 26 December 2026 (extracted core, one thread each, this machine,
whose CPU reference run takes 12.5 s). The figures of the Icarus column come from the final view
(commit d3a33f7); its CPU seconds from runs of the first view, taken while the machine was quiet,
since the later runs shared it with other simulations and their times are not comparable.

| run | transistors | Icarus | figure, transistors | figure, Icarus |
|---|---|---|---|---|
| supply, tt, fast, idd_ua | 47.6 s | 25.5 s | 74.34 uA | 74.11 uA |
| follow, tt, fast, err_mv | 108 s | 59 s | 1.3669 mV | 1.3667 mV |
| ramp, ss_cold, fast, err_mv | 317 s (sign-off run of commit 732539d) | 167 s | 8.975 mV (sign-off run of commit 99f94d9) | 8.990 mV |
| settle, ff_hot, fast, ts_us / edge_mv | | 165 s | 0.6934 us / 0.58 mV (sign-off run of commit 99f94d9) | 0.6837 us / 0.58 mV |

Settle's fast mode stays at reltol=1e-4 in this view too: at 1e-3 its edge_mv read 1.85 mV at ff_hot
and 0.72 mV at tt, against 0.58 and 0.47 mV at 1e-4, so the flip-flops were not the source of that
noise.

The supply current falls by 0.23 uA without ctrl's transistors, which is why the supply deck keeps
them. The mismatch samples of offset and ripple draw differently once ctrl's devices leave the
netlist, so their samples are compared as sets in the sign-off run, not one by one.

## Warm-up at today's settings

Period means of OUT - VSRC after power-up, from a scratch deck with VSRC held (ctrl in Icarus,
reltol=1e-3, extracted core, no mismatch, working tree of 26 December 2026), in mV:

| corner, mode, VSRC | periods 8 to 14 (fast) or 3 to 6 (low-power) | last period |
|---|---|---|
| tt, fast, 0.6 V | 239, -22.6, -1.49, -1.18, -1.18, -1.18, -1.18 | -1.17 |
| tt, fast, 0.1 V | 379, -12.5, -3.86, -1.26, -0.85, -0.79, -0.79 | -0.84 |
| ss_cold, fast, 0.6 V | 467, 439, 75.6, -11.6, -1.17, -1.21, -1.19 | -1.19 |
| ss_cold, fast, 0.1 V | 964, 782, 276, 16.1, -0.16, -0.85, -0.82 | -0.79 |
| ff_hot, fast, 0.6 V | -3.42, -1.44, -1.39, -1.42, -1.39, -1.42, -1.39 | -1.39 |
| ff_hot, fast, 0.1 V | -13.4, -2.92, -1.12, -0.96, -0.97, -0.95, -0.97 | -0.97 |
| tt, low-power, 0.6 V | -19.4, -1.00, -1.07, -1.07 | -1.07 |
| tt, low-power, 0.1 V | 78.6, -0.55, -0.66, -0.66 | -0.66 |
| ss_cold, low-power, 0.6 V | 73.6, -3.54, -1.16, -1.16 | -1.16 |
| ss_cold, low-power, 0.1 V | 360, -7.20, -0.83, -0.80 | -0.80 |
| ff_hot, low-power, 0.6 V | -19.9, -1.18, -1.21, -1.20 | -1.20 |
| ff_hot, low-power, 0.1 V | 46.7, -0.59, -0.67, -0.67 | -0.67 |

The runs were 22 fast or 10 low-power periods long.

OUT leaves the upper rail once the bias has started, which takes a time and not a number of
periods: about 3.5 us at tt and 5 us at ss_cold, so most of the fast-mode warm-up is waiting. The
measures start after `warm` periods (12 fast, 4 low-power), where ss_cold is steady at VDD/2. At
0.1 V ss_cold needs two fast periods more, which the decks that judge 0.1 V first allow for
(follow averages periods 15 to 18, ripple starts at 14.25). The decks judged at tt alone start after
`warm_tt` (10 fast), where tt is steady at VDD/2. A shorter warm-up would need one per corner.


## Further cuts for the 450-unit budget

Each cut below was a pair on the same tree (working tree of 26 December 2026, commits 4db3894 to
f31d244), one thread a run. The machine carried other simulations at the time, so CPU seconds are
only good to about 20%.

| cut | before | after | figure before | figure after |
|---|---|---|---|---|
| phase_timing step limit, a two-thousandth to a two-hundredth of the period, ff_hot fast | 46.5 s | 17 s | gg 4.532, rpa 1.655, d 1.978, th 28.77 ns | 4.534, 1.655, 1.98, 28.754 ns |
| the same, ff_hot low-power | 46.9 s | 18 s | 4.54, 1.66, 1.98, 89.89 ns | 4.54, 1.66, 1.98, 90.01 ns |
| the same, ss_cold fast | 43.3 s | 18 s | 6.269, 2.489, 2.574, 56.78 ns | 6.257, 2.488, 2.568, 56.672 ns |
| the same, ss_cold low-power | 44.5 s | 17 s | 6.26, 2.49, 2.56, 186.88 ns | 6.27, 2.48, 2.58, 186.55 ns |
| logic bench, the model's step 1 ns to 10 ns in all three builds | about 100 s | 28 s | failures 0, unknown 0 | failures 0, unknown 0 |

With the 10 ns step the planted short count still gave 33 failures and the one-stage synchroniser
123. The step limit of phase_timing bounds only the quiet stretches between edges, where nothing is
measured.

A reset of FASTS into fast mode, so that the bias starts at its fast-mode current, was tried on a
copy of ctrl with the warm-up deck (scratch runs at tt and ss_cold, both modes, VSRC at 0.1 V and
VDD/2). Fast mode settled two to three periods earlier, but low-power mode two periods later, since
FASTS then falls after reset and the buffer changes mode during its warm-up. With as many
low-power runs as fast ones in the offset deck, the saving was about 150 s in a whole run, and the
change was not made.

Two cuts were tried and dropped:
- trtol=100 in ripple, samples 1 to 10: CPU fell by about 4% while pp_mv moved by up to 0.14 mV
  (sample 8, 0.270 against 0.411 mV), 7% of the limit.
- chgtol=3e-13 (ngspice's default is 1e-14) on the front end: the supply deck at tt took 30% fewer
  Newton iterations, settle at ff_hot in fast mode read 0.6878 us and 0.588 mV against 0.6881 us and
  0.585 mV in 15% less time. Ripple samples 1 and 2 moved by 0.04 and 0.06 mV (0.6738 against
  0.7144 mV, 0.2186 against 0.1611 mV) for about 7% less time, but that pair ran on the first
  d_cosim view, whose bridges could freeze ctrl (above), so it shows little. chgtol was not taken
  further.

## Clock of one ramp for the Icarus view (failure)

The clock source of ten 100 ps segments and ten breakpoint sources cured "timestep too small" stops
that came from the transistor flip-flops of ctrl toggling inside a clock edge. The decks that run
ctrl in Icarus have no such flip-flops, so commit c842640 gave them one pulse with 1 ns edges and
kept the segmented source for the transistor view. Pairs on the tree of commit f31d244 (one thread
each, the machine carrying up to six runs, so CPU seconds are good to about 20%) looked good:

| run | segmented | one ramp | figure, segmented | figure, one ramp |
|---|---|---|---|---|
| ripple, samples 1 to 10 at tt | 35 to 41 s | 19 to 23 s | 0.1898 to 0.7461 mV | 0.1873 to 0.7379 mV |
| ripple, all 30 samples | | | | worst 1.0965 mV (sample 19), none stopped |
| offset, fast samples 1 to 10 | | | -8.394 to 5.898 mV | -8.413 to 5.867 mV, each within 0.1 mV |
| offset, all 30 fast samples | | | | sigma 4.263 mV, none stopped |
| ramp, ss_cold, fast (trtol=30) | 167 s (quiet) | 105 s | 8.990 mV | 9.002 mV |
| swing, ss_cold, fast / low-power | 60 s / 52 s (tt) | 36 s / 32 s | 11.911 mV | 11.911 mV, 6.441 mV |
| settle, ff_hot, fast (reltol=1e-4) | 165 s (quiet) | 165 s (loaded) | 0.6837 us / 0.584 mV | 0.6914 us / 0.573 mV |

The clean-clone run of commit cb63ed0 then failed with it. Settle at ss_cold in low-power mode showed
OUT jumping by 47 mV at every second rising edge, so its first step never settled (the same run with
the segmented clock reads 6.258 us and 0.41 mV of edge_mv), and the model bench's low-power steps
at ss_cold failed the same way. Ramp, follow and thd at tt in fast mode printed "Error: time
reversal ... in Icarus Shim VPI!": ngspice rejected a step after the Icarus side had advanced past
it, which the shim reports whenever the step back is longer than one Verilog tick, and the sign-off
voids a run with an error line. Follow at tt and ready at tt also stopped with "timestep too small".
None of these showed in about 200 runs of the Icarus view with the segmented clock, so every deck is
back on it, and the CPU it would have saved is not had.

Single ripple samples had moved by up to 0.12 mV between the two clocks, so samples 1 to 6 were run
again at reltol=1e-4 with both:

| sample | segmented, 1e-3 | one ramp, 1e-3 | segmented, 1e-4 | one ramp, 1e-4 |
|---|---|---|---|---|
| 1 | 0.4697 | 0.4595 | 0.4878 | 0.4879 |
| 2 | 0.3056 | 0.3799 | 0.3126 | 0.3132 |
| 3 | 0.4894 | 0.4893 | 0.4944 | 0.4933 |
| 4 | 0.1898 | 0.1873 | 0.1142 | 0.1161 |
| 5 | 0.4039 | 0.3734 | 0.3804 | 0.3794 |
| 6 | 0.4587 | 0.3387 | 0.3038 | 0.3040 |

At 1e-4 the two clocks agree within 0.002 mV. At 1e-3 each differs from its 1e-4 value by the
truncation of the pre-charge and edge events, up to 0.155 mV with the segmented clock. The ripple
deck keeps reltol=1e-3, whose error is then under 8% of the 2 mV limit; the earlier claim of under
2% came from three samples with the transistor ctrl. A 1e-4 ripple run costs about three times as
much (58 to 68 s a sample on the loaded machine).

## Sign-off time of commit c33b235

The clean-clone `.ci/run` of commit c33b235 took 18 min 52 s on 8 cores, with 6,620 s of user CPU
and 104 s of system CPU. The CPU reference run read 12.50, 10.93, 11.14, 12.47, 12.30, 12.13 and
12.49 s on the same machine that day, 11.99 s on average, so the run cost about 552 units against
the budget of 450. The README has each bench's share. The run before these changes, of commit 99f94d9, took
9,540 s on the machine that ran it, which the review priced at about 790 units on a slower one.
What is left is set by the number of clock periods that the rows need and about 1.8 s a period
with ctrl in Icarus, of which the phase driver's 172 devices take about half (a run with a second,
unloaded phase driver added 14 s of load time to 25 s). A leaner phase driver is the largest lever
left.


## Edge segments of 200 ps (failure)

A profile of an offset run (tt, fast mode, 12 periods, `perf`) put about 70% of the CPU in the PSP
model's evaluation, so the cost follows the number of Newton iterations. The run took 284 time
points a period, and about 120 of every edge's 142 fell in the first 5 ns after it: every corner of
the ten clock segments and the ten breakpoint sources restarts the step at a tenth of the
segment. Commit f09a0e3 gave the clock five segments of 200 ps and five breakpoint sources 400 ps
apart, with half the corners.

Ripple samples 1 to 4 at tt (pp_mv, mV), each deck copied from one run folder of the working tree
of 26 December 2026 with only the sources and options changed. Eight runs shared the 8-core machine,
so CPU seconds are good to about 20%:

| sample | reltol=1e-4, ten segments | 1e-3, ten segments | 1e-3, five and five | 1e-3, five, no breakpoint sources |
|---|---|---|---|---|
| 1 | 0.4878 (71 s) | 0.4697 (42 s) | 0.4722 (32 s) | 0.5294 (29 s) |
| 2 | 0.3126 (62 s) | 0.3056 | 0.3316 (28 s) | 0.3040 (24 s) |
| 3 | 0.4944 (69 s) | 0.4894 (41 s) | 0.4799 (31 s) | 0.4982 (28 s) |
| 4 | 0.1142 (72 s) | 0.1898 (44 s) | 0.2079 (31 s) | 0.1510 (28 s) |

The figures stayed within the truncation noise of reltol=1e-3 (0.094 mV at most from the 1e-4
value, against 0.076 mV with ten segments) and single runs of settle, follow, thd, swing and ready
moved by under 0.3%. Sixty offset and thirty ripple samples ran clean, with offset sigmas of 4.258
and 4.142 mV, as in the sign-off run of commit c33b235, and ripple from 0.0992 to 0.9885 mV.

The clean-clone run of commit b4ce7c2 then stopped two of the six ramp runs with "timestep too
small" on INP: ss_cold in fast mode at 25.13 us, 9.7 ns after a rising edge, and tt in low-power
mode at 83.88 us, 133 ns after a falling edge, where the hold ends. The run of commit f09a0e3, with
abstol=1e-10 and vntol=1e-5 beside reltol=1e-3, had stopped offset sample 19 in fast mode the same
way, 43 ns after a falling edge, again at the end of the hold. A dump up to that point showed the
last accepted step at the full 10 ns step limit across the hold ramp's inverter (ramp_b from 0.02
to 0.64 V in that one step), after which no step, down to 1e-20 s, converged. More Newton
iterations (itl4 up to 100), gmin=1e-15, other pivot tolerances and the Sparse solver in place of
KLU all stopped at the same time point. What got through was a smaller step limit or trtol, and the
ten-segment clock:

| run | five segments | ten segments | five, step limit halved | five, trtol=20 |
|---|---|---|---|---|
| ramp, ss_cold, fast, err_mv (CPU) | stopped at 25.13 us | 8.990 mV (188 s) | 8.953 mV (167 s) | 9.012 mV (152 s) |
| ramp, tt, low-power, err_mv (CPU) | stopped at 83.88 us | 4.102 mV (96 s) | 4.109 mV (91 s) | 4.182 mV (91 s) |
| offset sample 19, fast, with abstol and vntol, vos_mv (CPU) | stopped at 3.92 us | -0.993 mV (16 s) | -0.873 mV (17 s) | -0.968 mV (18 s) |

Each cure costs what the five segments saved, so the clock is back to ten segments. The saving of
the five segments came from larger steps across the phase driver's own transitions, which is where
these runs stopped. abstol and vntol were dropped as well: 60 offset and 30 ripple samples took 3%
less time with them than without, not the 12% that the first runs suggested.

**Model steps at reltol=1e-3 (failure).** In the run of commit f09a0e3 the model bench read 100% at
ff_hot: at 1e-3 the clock edges moved OUT 2.0 mV below its mean on the 0.3 V level, so the
transistor step never stayed within 2 mV. The ten-segment clock read 2.01 mV in the same deck and
1e-4 read 0.34 mV, so the margin had been under 0.1 mV before. The step deck now runs fast mode at
1e-4, as settle does, and read 1.57% at ff_hot.

**Settle's first step.** It now comes two periods after the warm-up, as the model bench's does,
instead of a whole 3 us or 30 us level later. At 0.1 V OUT is steady by then at every corner
(warm-up table above), and the cut saves four periods of every settle run.

A release of RST_N at 250 ns instead of two periods brought OUT to its steady value about one fast
period earlier and no earlier in low-power mode (scratch warm-up deck, every corner, VSRC at 0.1 V
and 0.6 V), since the bias start-up, not the divider, sets the warm-up. It was not taken.

## Sign-off time of commits acba213 and 4f1b5fd

The clean-clone `.ci/run` of commit acba213 took 21 min 4 s on 8 cores, with 6,916 s of user CPU
and 115 s of system CPU, and ended SIGNOFF PASS for both configurations with no stopped run. The
CPU reference run read 12.92, 13.52, 12.76, 13.48, 12.15, 12.24, 12.02 and 12.26 s on the same
machine that day, 12.67 s on average, so the run cost about 546 units against the budget of 450.
Its figures are those of the run of commit c33b235 except `model_settle` (9.55, 8.43 and 1.52%),
whose transistor steps now run at reltol=1e-4 in fast mode. The two cuts that the edges allowed are
gone with them, and the levers left are those of the architecture: a leaner phase driver, which
takes about half of every whole-buffer run, and a bias that starts faster, since its start-up sets
most of every fast-mode warm-up.

The run of commit 4f1b5fd, whose only change is the ready deck's measure (ctrl note), took 18 min
34 s with 6,309 s of user CPU and 95 s of system CPU, also SIGNOFF PASS with no stopped run. With
the thirteen reference readings of that day (12.02 to 13.52 s, 12.71 s on average) that is about
496 units, and the 10% between the two runs of nearly the same tree is the load of the machine.

## Micro-power runs, priced

Each run that micro-power mode added was priced from one measured run before it went into the
configuration: schematic core, one thread a run, working tree of commits b6697a2 to d49070d on
26 December 2026, with other simulations on the machine, so the seconds are good to about 20%.
A micro-power period costs about what a low-power one does (1.7 s in follow against 1.8 s), since
the step limit is the same hundredth of a period.

| run | corners | periods a run | seconds a run | seconds |
|---|---|---|---|---|
| ready with SLOW high (17 fast, 10 micro-power, 11 fast) | 3 | 38 | 117 | 351 |
| settle, 120 us a level | ss_cold | 54 | 91 | 91 |
| ramp, 50 periods | tt | 55 | 86 | 86 |
| follow | ff_hot | 34 | 58 | 58 |
| supply, ctrl as transistors | tt | 6 | 52 | 52 |
| swing | ff_hot | 28 | 48 | 48 |
| phase_timing | 3 | 7 | 21 | 63 |
| loop, startup, noise | 3 each | | 1 to 6 | 27 |
| loop on the drawn core (core.toml) | 3 | | 6 | 18 |
| logic bench, micro-power steps in three simulators | | | | about 40 |
| sum | | | | about 834 |

That is about 66 units of the CPU reference on this machine, against the 50 that the budget grew by
for the third mode, before the model bench's micro-power fit and steps. Measured in the
clean-clone run of commit 402af2e, on a machine whose reference run read 15.70 s against the
12.71 s of the pricing day, the same runs took 1,509 s of summed wall time (ready 660, settle 206,
ramp 183, follow 124, swing 102, phase_timing 96, supply 81, loop, noise and startup 57 s) and the
core's three micro-power loop runs 86 s; the README gives the whole run. The ready runs with SLOW
high are the largest part, because the deck's 20 ns step limit holds through the micro-power
stretch. The measured figures of the whole sign-off are in the closing note of the change and in
the README.

A 50 ns step limit in the ready deck, in place of 20 ns, was tried as a cut: at ss_cold with SLOW low
it read err_mv 0.3864 against 0.3837 mV and a margin of 2.676 against 2.665 periods, and ngspice
took 77.4 s of user CPU against 78.4 s (reruns of the two run folders one beside the other, working
tree of commit d6e798d on 26 December 2026). It saved nothing, so the deck keeps 20 ns.

## Two stopped runs after the nested compensation

The clean-clone run of commit 15f3e58 (nested compensation drawn, R9 to R12 still in 25 um
segments) stopped two runs:

- `phase_timing` at tt in micro-power mode: the operating point failed every stepping method and
  the transient fallback, with NaN on every node. With KLU dropped from the deck's options, all
  twelve runs (three corners, fast, low-power and micro-power mode) converge and read the same
  figures as before (hold 28.78 ns at ff_hot in fast mode, 480 ns at tt in micro-power mode;
  `signoff sim signoff/ormvel.toml phase_timing` on the working tree after that commit). A
  power-up from 0 V in micro-power mode, tried first, stopped the divider's flip-flop at ff_hot.
- ripple, mismatch sample 30 at tt: "Timestep too small" on INP at 630 ns, 5 ns after the second
  clock edge while the bias is still starting. It stopped the same way with KLU dropped, with
  gmin 1e-11, with rshunt 1e11 and at reltol 1e-4; it ran at trtol 7 (117 s) or with the
  trapezoidal method (91 s), and it ran with Cm taken out of the extracted netlist (89 s), each
  a rerun of the run folder. With R9 to R12 redrawn in 16 segments each (layout note), all 30
  samples ran (`signoff sim signoff/ormvel.toml ripple --corner tt` on the same working tree,
  0.12 to 1.19 mV, sample 30 the largest), so the deck is unchanged.

The clean-clone run of commit 904b694 (R9 to R12 redrawn) went through ripple and phase_timing,
and stopped settle at ss_cold in low-power mode instead: "Timestep too small" at 73.9 us, 13.9 us
after the second step, with no node named. A rerun of the run folder stopped at the same time.
Reruns at trtol 20 (187 s of CPU), at trtol 7 (209 s) and with the sparse solver in place of KLU
(192 s) each went through. On the six steps they read 1.99, 2.13, 1.84, 2.01, 1.67 and 1.78 us
(trtol 20), 2.02, 2.13, 1.85, 2.02, 1.64 and 1.76 us (trtol 7) and 2.04, 2.13, 1.87, 2.00, 1.66
and 1.79 us (sparse solver). With the trapezoidal method the run stopped before ctrl ran. Settle now runs low-power mode at trtol 20; fast and micro-power mode keep 50.

## The micro-power corner table

The first table of `make micro-power` (run of commit 4d410ea) had a figure only at the corner that
each micro-power row judges, and "no figure" at the other six places, although every run had
printed one: `benches/micro_table.py` looked up the micro-power rows, which signoff writes only at
their own corner. It now reads the bench's own row (follower_error, rail_gap, settle_lp), which
signoff writes at every corner of the run, and the run's commit from a file that the Makefile
writes into the run folder before the runs; its test feeds it values laid out as signoff writes
them.
