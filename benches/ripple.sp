* Ormvel P/Q ripple at half the clock
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 keeps the figure within 0.16 mV of its value at 1e-4 (benches note).
.option reltol=1e-3

* The measure averages the last four P/Q pairs. With VSRC at 0.1 V OUT comes down from the upper
* rail and creeps its last millivolts, so the run is 24 periods and the pairs start at period 14.25
* (benches note, ripple read start-up).
vsrc VSRC 0 0.1
.tran {tmax} {(warm+12)*tclk} 0 {tmax}
.save v(OUT) v(CLK) v(xdut.GP) v(INP) v(xdut.D)

.control
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
wrdata ripple.txt v(OUT) v(CLK) v(xdut.GP) v(INP)
.endc
.end
