# ctrl

The control logic is three flip-flops with an asynchronous, active-low reset. One divides CLK by two
to give D, and two in series bring FAST into the clock domain as FASTS. READY is tied low by a
`sg13g2_tielo` until its counter is built. Yosys maps the logic to three `sg13g2_dfrbpq_1`, one
`sg13g2_inv_1` and the tie cell, and `rtl/spice_netlist.py` writes the result as a subcircuit of
the kit's cell netlists.

## Check on transistors

We run `benches/ctrl_check.sp` on the generated subcircuit with CLK at 2 MHz through a kit buffer,
RST_N rising after two periods and FAST stepping from 0 to 1 after five. D drives two kit
inverters and 10 fF, as an estimate of the phase driver. The delay is taken from CLK at the
subcircuit pin to D, both at half the supply, and is the worse of the rising and falling edge.

| corner | d_delay_ns | fasts_ok |
|---|---|---|
| tt | 0.269 | 1 |
| ss_cold | 0.381 | 1 |
| ff_hot | 0.202 | 1 |

FASTS stays low through the first rising edge after FAST goes high and is high after the second.
With the second synchroniser flop fed from FAST directly, the same deck gives fasts_ok = 0, so the
check does see a synchroniser one stage short. The delayed CLK copy that the phase driver decodes
must stay longer than the ss_cold figure.

## Failures met

**Port order after read_slang.** The first netlist came out as `ormvel_ctrl(CLK, D, RST_N, FAST,
FASTS, READY)`, although the source declares RST_N and FAST before D. The cause is that read_slang
numbers the ports in the order of Yosys's name table, where CLK and D are predefined identifiers
and come first. Every instance by position (the SPICE subcircuit, a testbench) would have
crossed RST_N and D. We fixed it in the synthesis script, which writes the design as RTLIL right
after reading it, renumbers the ports in the order the wires are declared and reads it back. The
check deck instantiates the subcircuit by position, so a relapse would show there.
