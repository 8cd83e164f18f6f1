* CTRL IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* CLOCK
* One pulse with 1 ns edges. The edges of ten segments that the transistor view needs (its
* flip-flops stopped Newton when a step reached into a toggling edge) cost this view about 40% more
* CPU at reltol=1e-3 and moved no figure beyond the run's own numerical spread (benches note).
vclk CLKSRC 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
