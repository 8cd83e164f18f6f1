# benches

The transient benches run the whole buffer with ctrl as kit standard cells, the real bias and both
attenuators. They share `benches/frontend.inc` for the supplies, clock, reset, source and load.
The `.ac` and `.noise` benches share `benches/held.inc`, which holds the phases in one state.

## Failures met

**Timestep too small at random.** The first full sign-off run stopped six of the roughly one hundred transient
runs it finished with "timestep too small" at a 2.5e-20 s step, with ngspice naming CLK, the clock buffer's
inner node or INP. The failures fell at random times (47 ns into power-up in one offset sample,
156 us into the low-power ramp at tt) and moved with the mismatch seed, so they were numerical and
not a circuit event. Three of the offset samples then printed 0 mV from a window that had never
been simulated. The sign-off command marks such a run as failed. Neither a lower gmin nor a tighter
abstol helped. A 1 Tohm shunt on every node (`rshunt=1e12`) let all four failing runs that we tried
again finish. The swing run at ss_cold in fast mode, which had stopped after its figure was taken,
read the same gap (22.13 mV) with the shunt. The shunt is 1 pA at 1 V and
droops a held 1.5 pF node by about 3 uV in a 5 us low-power period.

**Ripple read as the difference of period means.** See the second review in the design review
table. The measure now subtracts OUT one clock period later, point by point, averages over eight
P/Q pairs and takes the largest magnitude.
