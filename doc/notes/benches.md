# benches

The transient benches run the whole buffer with ctrl as kit standard cells, the real bias and both
attenuators. They share `benches/frontend.inc` for the supplies, clock, reset, source and load.
The `.ac` and `.noise` benches share `benches/held.inc`, which holds the phases in one state.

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
