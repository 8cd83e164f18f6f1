* Ormvel ramp tracking
.include $ROOT/benches/frontend.inc

* Eight periods at 0 V, then 0 V to VDD in 100 periods.
.param tstart={8*tclk}
.param tramp={100*tclk}
vsrc VSRC 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tstart+tramp+4*tclk} {vdd})
.tran {tmax} {tstart+tramp+4*tclk} 0 {tmax}
.save v(VSRC) v(INP) v(OUT)

.control
run

* WINDOW 0.1 V TO VDD - 0.1 V
let inside = (v(VSRC) ge 0.1) * (v(VSRC) le supply - 0.1)
let error = abs(v(OUT) - v(VSRC)) * inside
meas tran err_peak max error
let err_mv = 1000 * err_peak
print err_mv

* WAVEFORM FOR THE PLOT
linearize v(VSRC) v(INP) v(OUT)
wrdata ramp.txt v(VSRC) v(INP) v(OUT)
.endc
.end
