* Ormvel P/Q ripple at half the clock
.include $ROOT/benches/frontend.inc

vsrc VSRC 0 0.1
.tran {tmax} {26*tclk} 0 {tmax}
.save v(OUT) v(CLK) v(xdut.GP) v(INP)

.control
run
wrdata ripple.txt v(OUT) v(CLK) v(xdut.GP) v(INP)
.endc
.end
