* POWER-UP, CLOCK, MODE AND RESET
* The supplies rise from 0 V in 200 ns, so the first solution is the trivial one. Solving the first
* point at full supply failed at random in gmin and source stepping, because the attenuators'
* X nodes have no DC path. The ramps are cut into 10 ns segments for the same reason as the clock
* edges below. With one segment, one run in 60 stopped near 60 ns as the flip-flops resolved.
* The clock buffer has its own supply so that supply.idd_ua counts the buffer's input load only.
.param tclk={fast > 0.5 ? 500n : 5u}
.param tmax={fast > 0.5 ? 5n : 50n}
.csparam period={tclk}
.csparam supply={vdd}

* WARM-UP
* OUT sits at the upper rail after power-up until the bias, FASTS and then the first stage's slewing
* of Cc have happened. With Cc at 3.5 pF the period means of OUT - VSRC in the offset deck were
* steady from period 11 at tt and period 13 at ss_cold in fast mode, and from period 5 at ss_cold in
* low-power mode, so measures start after warm periods. Cc is back at 2.5 pF, which slews faster, and
* the warm-up was kept.
.param warm={fast > 0.5 ? 14 : 5}
.csparam warm={warm}
vdd VDD 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})
vss VSS 0 0
vddclk VDDCLK 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})
* The clock edges are ten 100 ps segments, one pulse source each in series, rather than one
* pulse. Each segment corner is a breakpoint, so the step stays small through the edge. With one
* pulse, the step grew into the middle of an edge and, when a flip-flop toggled, Newton failed
* there and never recovered ("timestep too small", about once in a few thousand edges). A
* repeated PWL stopped two runs one rounding step before a period boundary, where its last point
* and the next period's first point fall together.
vclk0 CLKSRC clk1 pulse(0 {vdd/10} {tclk/4} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk1 clk1 clk2 pulse(0 {vdd/10} {tclk/4+0.1n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk2 clk2 clk3 pulse(0 {vdd/10} {tclk/4+0.2n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk3 clk3 clk4 pulse(0 {vdd/10} {tclk/4+0.3n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk4 clk4 clk5 pulse(0 {vdd/10} {tclk/4+0.4n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk5 clk5 clk6 pulse(0 {vdd/10} {tclk/4+0.5n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk6 clk6 clk7 pulse(0 {vdd/10} {tclk/4+0.6n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk7 clk7 clk8 pulse(0 {vdd/10} {tclk/4+0.7n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk8 clk8 clk9 pulse(0 {vdd/10} {tclk/4+0.8n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk9 clk9 0 pulse(0 {vdd/10} {tclk/4+0.9n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
xclkbuf CLK CLKSRC VDDCLK VSS sg13g2_buf_2
vfast FASTSRC 0 pwl(0 0 10n {0.05*fast*vdd} 20n {0.10*fast*vdd} 30n {0.15*fast*vdd} 40n {0.20*fast*vdd} 50n {0.25*fast*vdd} 60n {0.30*fast*vdd} 70n {0.35*fast*vdd} 80n {0.40*fast*vdd} 90n {0.45*fast*vdd} 100n {0.50*fast*vdd} 110n {0.55*fast*vdd} 120n {0.60*fast*vdd} 130n {0.65*fast*vdd} 140n {0.70*fast*vdd} 150n {0.75*fast*vdd} 160n {0.80*fast*vdd} 170n {0.85*fast*vdd} 180n {0.90*fast*vdd} 190n {0.95*fast*vdd} 200n {fast*vdd})
rfast FASTSRC FAST 1k
vrst RST_N 0 pwl(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})

* SOURCE AND PIN
rsrc VSRC INP 1k
* The pin capacitance is a parameter for the sweep of the source time constant (README).
.param csource=2p
cpin INP 0 {csource}

* BUFFER
.include $ROOT/spice/ormvel.spice
.include $ROOT/spice/ormvel_core.spice
.include $ROOT/build/ctrl/ormvel_ctrl.spice
xdut INP OUT CLK FAST RST_N READY VDD VSS ormvel

* LOAD
rload OUT MID 10k
vmid MID 0 {vdd/2}
cload OUT 0 10p

* reltol=1e-4 and the 1 Tohm node shunt stay from the search for the "timestep too small" stops.
* Alone they still stopped 3 of 129 runs; the segmented clock edges and ramps above are the cure.
* The shunt is 1 pA at 1 V, which droops a held 1.5 pF node by about 3 uV in a low-power period.
* Every deck runs at reltol=1e-4. At 1e-3 the figures did not move, but a whole sign-off run with
* the extracted core stopped 4 of 123 such runs with "timestep too small" on INP at a clock edge.
.option method=gear reltol=1e-4 rshunt=1e12
