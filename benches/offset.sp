* Ormvel input offset
.include $ROOT/benches/frontend.inc

vsrc VSRC 0 {vdd/2}
.tran {tmax} {16*tclk} 0 {tmax}
.save v(VSRC) v(OUT)

.control
run
let error = v(OUT) - v(VSRC)
let t1 = 8*period
let t2 = 16*period
meas tran vos avg error from=$&t1 to=$&t2
let vos_mv = 1000 * vos
print vos_mv
.endc
.end
