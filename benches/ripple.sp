* Ormvel P/Q ripple at half the clock
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its limit (benches note).
.option reltol=1e-3

* The measure averages the last four P/Q pairs. With VSRC at 0.1 V OUT comes down from the upper
* rail and creeps its last millivolts, so the run is 24 periods and the pairs start at period 14.25
* (benches note, ripple read start-up).
vsrc VSRC 0 0.1
.tran {tmax} {(warm+12)*tclk} 0 {tmax}
.save v(OUT) v(CLK) v(xdut.GP) v(INP)

.control
run
wrdata ripple.txt v(OUT) v(CLK) v(xdut.GP) v(INP)
.endc
.end
