# ctrl

The control logic is six flip-flops with an asynchronous, active-low reset. One divides CLK by two
to give D, two in series bring FAST into the clock domain as FASTS, and three hold a Gray-coded
count of clock periods for READY. Yosys maps the logic to six `sg13g2_dfrbpq_1` and ten gates, and
`rtl/spice_netlist.py` writes the result as a subcircuit of the kit's cell netlists.

| output | behaviour |
|---|---|
| D | toggles at every rising CLK edge, low in reset |
| FASTS | FAST after two rising edges, low in reset |
| READY | low in reset and from each change of FASTS; high from the seventh rising edge after RST_N rises or FASTS changes |

## READY

The count restarts whenever the two synchroniser stages differ, which is exactly the period before
FASTS changes, so the change needs no flip-flop of its own. The count is Gray-coded, so one bit
changes at each edge and READY, decoded from it, cannot glitch. Note that reset also clears FASTS,
so a reset pulse in fast mode is a change to low-power mode and back, and READY then rises seven
periods after FASTS returns.

The length comes from `benches/mode_change.sp` (`make mode-change`), which runs the whole buffer
with VSRC at VDD/2 and changes FAST and the clock together, as the system does, then pulses RST_N
for two periods. The times are from the edge at which FASTS changes to the point after which OUT
stays within 2 mV of its new level, in periods of the new clock (working tree before commit, the
core extracted):

| corner | low-power to fast | fast to low-power | reset pulse in fast mode, from RST_N | power-up in fast mode, RST_N at 1 us |
|---|---|---|---|---|
| tt | 2.63 | 0.60 | 3.88 | 6.82 |
| ss_cold | 3.49 | 0.91 | 4.69 | 8.94 |
| ff_hot | 2.33 | 0.46 | 3.58 | 5.37 |

Seven periods cover the mode changes twice over at every corner, with three flip-flops. A fourth
bit would double the wait and cost 32 more transistors in every whole-buffer simulation, where the
three added flip-flops already raise the CPU time of a run by 37% (ripple sample 1, 78.7 s against
107.9 s). Power-up with RST_N released 1 us after VDD is not covered at ss_cold, where the bias
starts late, so RST_N must be held low until the bias has started. With RST_N released 12 us after
VDD at ss_cold, OUT was within 2 mV 4.75 periods later, and READY rose after nine (two for FASTS,
then seven).

OUT moves far during a mode change: up to 275 mV (ff_hot) when going to fast mode and 112 mV
when going to low-power mode, and 257 mV after a reset pulse in fast mode. The output stage's bias
resistors and its replica switch at once with FASTS, and while the floating biases settle to the new
current the output devices' currents do not balance, so K and OUT move until the loop, at the new
mode's speed, brings them back. This is how the stage works, not a wiring slip, and we have not
changed it. A converter must not sample while READY is low, and a reference buffered by Ormvel is
disturbed for those periods.

## Check on transistors

We run `benches/ctrl_check.sp` on the generated subcircuit with CLK at 2 MHz through a kit buffer,
RST_N rising after two periods and FAST stepping from 0 to 1 after five. D drives two kit
inverters and 10 fF, as an estimate of the phase driver. The delay is taken from CLK at the
subcircuit pin to D, both at half the supply, and is the worse of the rising and falling edge.

The deck carries no corner of its own, so the slow and fast runs are copies with the MOS and
capacitor corners and the supply and temperature of ss_cold and ff_hot. With the three flip-flops of
READY's count on CLK (scratch runs on commit 70625d2; the first column is the ctrl of three
flip-flops before the count):

| corner | d_delay_ns before the count | d_delay_ns | fasts_ok |
|---|---|---|---|
| tt | 0.269 | 0.256 | 1 |
| ss_cold | 0.381 | 0.418 | 1 |
| ff_hot | 0.202 | 0.196 | 1 |

FASTS stays low through the first rising edge after FAST goes high and is high after the second.
With the second synchroniser flop fed from FAST directly, the same deck gives fasts_ok = 0, so the
check does see a synchroniser one stage short. The delayed CLK copy that the phase driver decodes
must stay longer than the ss_cold figure. The phase_timing bench, whose D comes from a kit
flip-flop of its own, reads a D margin of 2.57 ns at ss_cold and 1.98 ns at ff_hot (sign-off run of
commit 70625d2), so the 0.04 ns that the count adds at ss_cold leaves it well above its 1 ns row.

## Logic bench

`benches/logic_tb.sv` runs ctrl's RTL with the model in Icarus and in Verilator (`benches/logic.sh`,
bench `logic`). A reference written in the bench checks D, FASTS and READY once a period, and during
clock stops, through a power-up reset, mode changes in both directions with the clock rate switching
along, FAST pulses shorter than a period (between edges and across one), a reset in the middle of a
count, the clock held low and held high, and a second reset. While READY is high the model's OUT
must be within 2 mV of INP. `failures` is the sum over both simulators. The same bench with
`+define+NETLIST` runs Yosys's netlist on the kit's Verilog cells in Icarus and counts the samples
with an unknown output from the first edge after reset (`unknown_outputs`).

| change to a copy of the RTL | failures |
|---|---|
| none | 0 |
| second synchroniser stage fed from FAST (the planted fault) | 74 |
| READY one period early | 14 |
| D left out of reset | 163 |
| count not restarted when FASTS changes | 58 |

A netlist flip-flop with its reset tied off gave 147 unknown outputs. Icarus 13 reads
`$isunknown` of a concatenation as true inside an `if`, so the bench tests the reduction XOR of the
outputs against x instead.

## Flow

`flow/run.sh` takes the RTL through the stock OpenROAD flow of the kit (bench `flow`) with the
settings for two corners, and then reads setup and hold slack with one corner's Liberty loaded at a
time, the SDC's 5% derate applied. The SDC times CLK at 2 MHz and makes only FAST's path into the
first synchroniser stage false. ctrl has no reset synchroniser, so the system must release RST_N
from a flip-flop on CLK, and the SDC gives it 100 ns of that period. The power grid's TopMetal1
straps need a core about 54 um wide, so the die is fixed at 95 um square. Fill cells go in after
detailed routing in this version of the flow, and no DRC deck runs on the result.

## Failures met

**Port order after read_slang.** The first netlist came out as `ormvel_ctrl(CLK, D, RST_N, FAST,
FASTS, READY)`, although the source declares RST_N and FAST before D. The cause is that read_slang
numbers the ports in the order of Yosys's name table, where CLK and D are predefined identifiers
and come first. Every instance by position (the SPICE subcircuit, a testbench) would have
crossed RST_N and D. We fixed it in the synthesis script, which writes the design as RTLIL right
after reading it, renumbers the ports in the order the wires are declared and reads it back. The
check deck instantiates the subcircuit by position, so a relapse would show there.
