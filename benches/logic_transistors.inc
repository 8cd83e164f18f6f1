* CTRL AS KIT TRANSISTORS
.include $ROOT/build/ctrl/ormvel_ctrl.spice

* CLOCK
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
vclk9 clk9 bp0 pulse(0 {vdd/10} {tclk/4+0.9n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
* Ten more sources of zero amplitude add a breakpoint every 200 ps for 2 ns after each edge, while
* the clock buffer and the flip-flops switch. Without them, at trtol=100, the settle deck at ff_hot
* in fast mode stopped with "timestep too small" on CLK 1.6 ns after a falling edge of the source.
vbp0 bp0 bp1 pulse(0 0 {tclk/4+1.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp1 bp1 bp2 pulse(0 0 {tclk/4+1.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp2 bp2 bp3 pulse(0 0 {tclk/4+1.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp3 bp3 bp4 pulse(0 0 {tclk/4+1.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp4 bp4 bp5 pulse(0 0 {tclk/4+1.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp5 bp5 bp6 pulse(0 0 {tclk/4+2.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp6 bp6 bp7 pulse(0 0 {tclk/4+2.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp7 bp7 bp8 pulse(0 0 {tclk/4+2.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp8 bp8 bp9 pulse(0 0 {tclk/4+2.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp9 bp9 0 pulse(0 0 {tclk/4+2.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
