# ctrl

The control logic is eleven flip-flops with an asynchronous, active-low reset. One divides CLK by
two to give D, four bring FAST and SLOW into the clock domain as FASTS and MICRO, two bring
BIAS_GOOD in from the bias-good detector, three count clock periods and one holds READY. Yosys maps
the logic to eleven `sg13g2_dfrbpq_1` and fifteen gates, and `rtl/spice_netlist.py` writes the
result both as a subcircuit of the kit's cell netlists and as the cells' Verilog in Icarus behind
bridges (d_cosim).

| port | direction | function |
|---|---|---|
| CLK | in | system clock |
| RST_N | in | asynchronous reset, low active |
| FAST | in | fast mode when high, asynchronous to CLK |
| SLOW | in | micro-power mode when high while FAST is low, asynchronous to CLK |
| BIAS_GOOD | in | high once the bias lines have settled (`ormvel_bias_good`), asynchronous to CLK |
| D | out | toggles at every rising CLK edge, low in reset |
| FASTS | out | FAST after two rising edges, low in reset |
| MICRO | out | SLOW and not FAST after two rising edges, from a flip-flop at the same edge as FASTS, never high with FASTS, low in reset |
| READY | out | low in reset; high from the seventh rising edge after the later of the mode (FASTS, MICRO) changing and BIAS_GOOD reaching the second synchroniser stage |

## Micro-power mode

| FAST | SLOW | mode | FASTS | MICRO | CLK |
|---|---|---|---|---|---|
| 1 | either | fast | 1 | 0 | 2 MHz |
| 0 | 0 | low-power | 0 | 0 | 200 kHz |
| 0 | 1 | micro-power | 0 | 1 | 50 kHz |

SLOW gets a two-stage synchroniser like FAST's. The mode is decoded once, from the two first
stages, into the two second stages: FASTS takes FAST's first stage and MICRO takes SLOW's first
stage and not FAST's. Both are flip-flop outputs that change at the same edge, so MICRO does not
glitch and the two are never high together. A change of both pins that the first stages take at
consecutive edges rests for one period in the mode of the pin taken first, which is low-power mode
between fast and micro-power mode and fast mode between low-power mode and fast mode with SLOW high.
The count restarts whenever the decode of the first stages differs from (FASTS, MICRO), the period
before the mode changes. A SLOW change in fast mode changes neither output, so READY stays high
through it. Reset clears both new stages, so a reset in micro-power mode passes two edges in
low-power mode, as one in fast mode does. The two new flip-flops are all the state added.

The logic bench (below) now drives SLOW, checks MICRO against its reference, and runs the clock at
20,000 ns in micro-power mode. Its added steps go from low-power to micro-power mode and back, from
micro-power to fast mode and back with SLOW high, toggle SLOW in fast mode (READY must stay high
and MICRO low), change both pins together in each direction between fast and micro-power mode and
between low-power mode and fast mode with SLOW high, change them half a period apart across an
edge (one period of low-power mode between), pulse SLOW high between edges and across one in
low-power and fast mode and low across an edge in micro-power mode, and reset ctrl in micro-power
mode during a count. On every sample it also checks that
MICRO is low while FASTS is high and while FAST was high at the last two rising edges. The model
keeps its ports for now and runs micro-power mode as low-power mode. Runs of the worktree on 26
December 2026, based on commit e4cdd27:

| run | figures |
|---|---|
| `bash benches/logic.sh` | failures 0 (Icarus RTL 0, Verilator RTL 0, Icarus netlist 0), unknown_outputs 0 (Icarus RTL 0, netlist 0); 1,856 us simulated, 61 s and 70 s of user CPU in two runs of the three simulators against 24 s before the change |
| the same with the planted fault `ctrl_short_count` | failures 75 (25 in each run), unknown_outputs 0 |
| the same with the planted fault `ctrl_single_stage_sync` | failures 231 (77 in each run), unknown_outputs 0 |
| the same with MICRO decoded from SLOW's first stage alone | failures 303, unknown_outputs 0 |
| the same with the count not restarted on a MICRO change | failures 63, unknown_outputs 0 |
| the same with MICRO's decode taken from SLOW without its first stage | failures 69, unknown_outputs 0 |
| the same with MICRO's decode masked by FASTS instead of FAST's first stage | failures 36, unknown_outputs 0 |
| `bash flow/run.sh` | route_violations 0, slack_slow_ns 0.2709, slack_fast_ns 0.1137 (both hold; setup 398.80 ns and 399.49 ns), 35 s of CPU |
| `benches/ctrl_check.sp`, SLOW high throughout | d_delay_ns 0.278, 0.486 and 0.179 at tt, ss_cold and ff_hot (0.282, 0.465 and 0.179 for the nine flip-flops of commit e4cdd27 the same day), fasts_ok 1 and micro_ok 1 at each |

In `ctrl_check` ctrl leaves reset in micro-power mode, and MICRO must be low through reset, high
from the second edge after the release and low from the edge at which FASTS rises (`micro_ok`).
The two added flip-flops load CLK, which adds 0.02 ns to D's delay at ss_cold, well inside the
phase_timing bench's 2.57 ns margin. The SDC now also makes SLOW's path into its first stage false
and gives MICRO an output delay like FASTS.

## READY

READY tells the converter that OUT is within 2 mV of its settled value. A count from the reset
release alone is not enough, because the bias lines settle slowly after power-up. VBN, VBP and VCP
each carry a 1 pF bypass, and the bias current IU charges them. At ss_cold in fast mode, with RST_N
released as the supply reached full value, VBP reached its final value about 3.5 us after the
supply and OUT only left the upper rail then. The old count of seven periods from the FASTS edge
ended at 4.6 us and OUT settled at 5.1 us (scratch run with the old ctrl in its d_cosim view,
working tree of commit 9b2fb1c, 26 December 2026). So ctrl now also waits for BIAS_GOOD.

The count restarts whenever the decoded mode stages differ, which is exactly the period before
FASTS or MICRO changes, and whenever the second bias stage is low. Only the second stage of each synchroniser
reaches the count. READY is a flip-flop of its own rather than a decode of the count, since a
decode can pulse while the count bits clear at slightly different times. Reset clears both
synchronisers, so BIAS_GOOD reaches the count two edges after the release even when the bias
never stopped, and a reset pulse in fast mode passes through low-power mode. READY then returns six
periods after FASTS does.

### Bias-good detector

`ormvel_bias_good` compares a copy of the VBP diode's current with a smaller copy of the VBN
diode's current. M1 (PMOS 1u/2u) copies VBP at about IU/4 into the node sense, and a stack of four
NMOS of 1u/2u on VBN (M2A to M2D) sinks about IU/9. Both copies scale with the mode, so the decision
does not depend on it, and both use the 2 um length of the reference diodes. A single long NMOS did
not hold the ratio (see failures below). VBP settles after VBN, so while VBP lags the sink wins and
sense stays low. Sense rises through two inverters to GOOD once VBP has nearly caught up. The first
inverter is long (0.15u/1u) to limit its shoot-through while sense moves slowly, and a 37 fF
cap_cmim (5 um square) on sense holds it low through the supply ramp.

The copies were measured with their drains at VDD/2 on the bias schematic (scratch runs on the
working tree of commit 9b2fb1c, 26 December 2026):

| corner | M1 fast (nA) | M2 stack fast (nA) | ratio fast | M1 low-power (nA) | M2 stack low-power (nA) | ratio low-power |
|---|---|---|---|---|---|---|
| tt | 287 | 113 | 2.54 | 79 | 30 | 2.66 |
| ss_cold | 204 | 71 | 2.86 | 52 | 18 | 2.86 |
| ff_hot | 415 | 178 | 2.34 | 117 | 49 | 2.39 |

Once GOOD is high the block draws the sink's current: 119 nA in fast mode and 31 nA in low-power
mode at tt, 188 nA and 53 nA at ff_hot. On the bias schematic alone, powering up in low-power mode,
GOOD rose at 2.76 us, 4.63 us and 1.54 us at tt, ss_cold and ff_hot, while VBP was within 2 mV of
its final value from 2.78 us, 4.60 us and 1.61 us. GOOD stayed high through every mode change of
that run. With the bias held in its zero-current state by an .ic at ss_cold, both copies carry
leakage in the same ratio and sense settled at 0.43 V, under the inverter's threshold, with GOOD
at 0 V.

### Length of the count

`benches/ready.sp` powers the whole buffer up in fast mode with RST_N released at 200 ns, as the
supply reaches full value, changes to low-power mode for four periods and back to fast mode, FAST
and the clock switching together. It prints the time after which OUT stays within 2 mV of its
settled value and the time at which READY rises. The first runs used a count of 15, and
the settling times from the count's restart were then at most 2.94 periods after power-up and 3.48
periods after the change to fast mode, both at ss_cold. Six periods therefore leave 2.5 periods to
spare at the slowest corner with three count bits. The figures with six periods (scratch runs of
`ready` on the working tree of commit 9b2fb1c, 26 December 2026, core extracted, VSRC at VDD/2):

| corner | power-up: OUT settled, READY (us after RST_N) | margin (periods) | to fast: OUT settled, READY (us after FASTS) | margin (periods) | err_mv |
|---|---|---|---|---|---|
| tt | 3.68, 5.94 | 4.52 | 1.30, 3.00 | 3.40 | 0.333 |
| ss_cold | 4.90, 6.44 | 3.08 | 1.72, 3.00 | 2.56 | 0.250 |
| ff_hot | 3.12, 4.94 | 3.64 | 1.14, 3.00 | 3.72 | 0.462 |

err_mv is the largest distance of OUT from its settled value while READY is high. It is the
ripple of the settled buffer, well under the 2 mV row. The deck's step limit is 20 ns in both
modes: against 10 ns err_mv moved by under 0.01 mV at ss_cold and ff_hot, and the run took 15%
less CPU, most of it in low-power mode. Clock trains of one 1 ns ramp were tried here as in the
other decks with ctrl in Icarus (at ss_cold err_mv 0.2508 mV and margin_periods 2.56 in 69 s of
CPU, against 0.2498 mV and 2.56 in 88 s), and were dropped with them after the clean-clone run of
commit cb63ed0 stopped this deck at tt (benches note). The deck keeps the segmented edges.

With micro-power mode the count is seven. The ready deck with SLOW high (power-up in fast mode,
ten periods of micro-power mode, back to fast mode) read a margin of 1.99 periods at ss_cold with
six: OUT settled 2.01 us after FASTS rose from micro-power mode against 1.67 us from low-power mode,
since the bias and the output stage's floating legs move further (an excursion of 334 mV against
130 mV). Schematic runs of the working tree of commit d6e798d on 26 December 2026, core as
schematic; the margins with seven are in the README. The
sign-off runs of commits c33b235 and acba213 read the figures of the table above, on the deck's
20 ns points (below).

**Peaks read on resampled points (failure).** Up to commit acba213 the deck ran `linearize` on its
vectors before measuring, so every figure came from points 20 ns apart, the deck's step limit. The
settled values need an even grid for their means, but the peaks of OUT between edges fell between
those points, and err_mv read low. The settled values now come from `meas avg`, and the peaks, the
settling times and READY's edge from the simulator's own points. Scratch runs of `ready` at each
corner after the change (working tree of 26 December 2026) read:

| corner | err_mv, 20 ns points | err_mv, own points | margin_periods, 20 ns points | margin_periods, own points |
|---|---|---|---|---|
| tt | 0.330 | 0.399 | 3.40 | 3.39 |
| ss_cold | 0.250 | 0.359 | 2.56 | 2.50 |
| ff_hot | 0.462 | 0.545 | 3.64 | 3.60 |

Both rows are still met at every corner, with err_mv 1.45 mV and the margin 0.50 periods inside
their limits. The clean-clone sign-off run of commit 4f1b5fd read the same figures.

OUT moves far during a mode change: 133 mV to 275 mV when going to fast mode and 84 mV to 110 mV
when going to low-power mode (same runs). The output stage's bias resistors and its replica switch
at once with FASTS, and while the floating biases settle to the new current the output devices'
currents do not balance, so K and OUT move until the loop brings them back. This is how the stage
works, and READY covers it. A converter must not sample while READY is low.

`benches/mode_change.sp` (`make mode-change`) times the same changes and a reset pulse in fast
mode, outside CI. Before the bias-good detector, with the transistor view of ctrl, it gave 2.63,
3.49 and 2.33 periods for the change to fast mode and 3.88, 4.69 and 3.58 periods for the reset
pulse from RST_N at tt, ss_cold and ff_hot. With the d_cosim view and the detector, a scratch run at
tt gave 2.64 and 3.90 periods.

## Check on transistors

We run `benches/ctrl_check.sp` on the generated subcircuit with CLK at 2 MHz through a kit buffer,
RST_N rising after two periods, BIAS_GOOD high and FAST stepping from 0 to 1 after five. D drives
two kit inverters and 10 fF, as an estimate of the phase driver. The delay is taken from CLK at the
subcircuit pin to D, both at half the supply, and is the worse of the rising and falling edge.

The deck carries no corner of its own, so the slow and fast runs are copies with the MOS and
capacitor corners and the supply and temperature of ss_cold and ff_hot. The first column is the
ctrl of six flip-flops (scratch runs on commit 70625d2), the second the ctrl of nine (plain ngspice
runs on the working tree of commit 9b2fb1c, 26 December 2026, 83 s to 92 s of CPU each):

| corner | d_delay_ns, six flip-flops | d_delay_ns, nine flip-flops | fasts_ok |
|---|---|---|---|
| tt | 0.256 | 0.282 | 1 |
| ss_cold | 0.418 | 0.465 | 1 |
| ff_hot | 0.196 | 0.179 | 1 |

The three added flip-flops load CLK, which slows the clock pin's edge at ss_cold. FASTS stays low
through the first rising edge after FAST goes high and is high after the second. The delayed CLK
copy that the phase driver decodes must stay longer than the ss_cold figure. The phase_timing
bench, whose D comes from a kit flip-flop of its own, reads a D margin of 2.57 ns at ss_cold (sign-off
run of commit 70625d2), so the 0.05 ns added here leaves it well above its 1 ns row.

## Logic bench

`benches/logic_tb.sv` runs ctrl with the model three times (`benches/logic.sh`, bench `logic`): the
RTL in Icarus and in Verilator, and Yosys's netlist on the kit's Verilog cells in Icarus. A
reference in the bench, with its own count of seven periods, checks D, FASTS, MICRO and READY once a
period and during clock stops. The sequence covers a reset release before BIAS_GOOD, mode changes
in both directions with the clock rate switching along, BIAS_GOOD lost while READY is high and
during a count, FAST and BIAS_GOOD pulses shorter than a period (between edges and across one), a
mode change while BIAS_GOOD is low, a reset in the middle of a count, the clock held low and held
high, and a second reset. While READY is high the model's OUT must be within 2 mV of INP.

`failures` is the sum over the three runs. `unknown_outputs` counts the samples with an unknown
output in the two Icarus runs from the first rising edge, which comes while RST_N is still low
(Verilator has two states). The bench also prints each run's own counts.

| change to a copy of the design | failures | unknown_outputs |
|---|---|---|
| none | 0 | 0 |
| count one period short (planted fault `ctrl_short_count`) | 33 | 0 |
| second FAST stage fed from FAST (planted fault `ctrl_single_stage_sync`) | 123 | 0 |
| second BIAS_GOOD stage fed from BIAS_GOOD | 21 | 0 |
| count not restarted while BIAS_GOOD is low | 99 | 0 |
| netlist only: D's flip-flop with RESET_B tied high | 196 | 185 |

These are scratch runs of `bash benches/logic.sh` on the working tree of commit 9b2fb1c
(26 December 2026). Icarus 13 reads `$isunknown` of a concatenation as true inside an `if`, so the
bench tests the reduction XOR of the outputs against x instead.

## Flow

`flow/run.sh` takes the RTL through the stock OpenROAD flow of the kit (bench `flow`) with the
settings for two corners, and then reads setup and hold slack with one corner's Liberty loaded at a
time, the SDC's 5% derate applied. The SDC times CLK at 2 MHz and makes only the paths from FAST,
SLOW and BIAS_GOOD into the first synchroniser stages false. ctrl has no reset synchroniser, so the
system must release RST_N from a flip-flop on CLK, and the SDC gives it 100 ns of that period. The
power grid's TopMetal1 straps need a core about 54 um wide, so the die is fixed at 95 um square.
Fill cells go in after detailed routing in this version of the flow, and no DRC deck runs on the
result.

`flow/log_figure.py` reads the figures from the tools' logs for both the flow and the logic bench,
and fails on a missing log, a missing line, a repeated line or a value that is not a number.

With nine flip-flops (`signoff sim signoff/ormvel.toml flow`, working tree of commit 9b2fb1c,
26 December 2026, 37 s of CPU) the router left 0 violations, and the worst slack was 0.2943 ns at
the slow corner and 0.1243 ns at the fast corner, both hold.

## Failures met

**Port order after read_slang.** The first netlist came out as `ormvel_ctrl(CLK, D, RST_N, FAST,
FASTS, READY)`, although the source declares RST_N and FAST before D. The cause is that read_slang
numbers the ports in the order of Yosys's name table, where CLK and D are predefined identifiers
and come first. Every instance by position (the SPICE subcircuit, a testbench) would have
crossed RST_N and D. We fixed it in the synthesis script, which writes the design as RTLIL right
after reading it, renumbers the ports in the order the wires are declared and reads it back. The
check deck instantiates the subcircuit by position, so a relapse would show there.

**READY before OUT had settled.** With RST_N released 1 us after VDD at ss_cold, OUT needed 8.94
periods after FASTS rose and READY rose after 7. The cause is the slow bias lines described under
READY, which a count from the release cannot see. BIAS_GOOD now holds the count.

**Detector high before the bias started.** The first detector had no capacitor on sense. During
the supply ramp sense was coupled up to about half the supply and GOOD was high until VBN came up,
for 1 us at ss_cold. The 37 fF capacitor to VSS keeps sense under 75 mV through the ramp at every
corner.

**Copy ratio lost with a long sink.** A single NMOS of 1u/8u on VBN carried IU/4.7 rather than
IU/8, and its current fell only 3.0 times from fast to low-power mode against 3.6 to 4.3 times for
the PMOS copy. The ratio of the copies then read 1.10 at tt in low-power mode. A stack of four
devices of the reference diode's length scales with IU as the diode does.
