* Ormvel P/Q ripple at half the clock
.include $ROOT/benches/frontend.inc

* The measure averages the last four P/Q pairs, all after the warm-up. Eight pairs from a 26-period
* run read 0.9735 and 0.1579 mV on samples 1 and 2 at reltol=1e-4, four pairs from 20 periods 0.9720
* and 0.1299 mV; the first of the eight pairs still held start-up. The row is judged at tt alone, so
* the deck waits warm_tt.
vsrc VSRC 0 0.1
.tran {tmax} {(warm_tt+10)*tclk} 0 {tmax}
.save v(OUT) v(CLK) v(xdut.GP) v(INP)

.control
run
wrdata ripple.txt v(OUT) v(CLK) v(xdut.GP) v(INP)
.endc
.end
