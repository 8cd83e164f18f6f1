* Ormvel DC follower error
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its limit (benches note).
.option reltol=1e-3

* Five levels, six periods each after the warm-up; the mean is taken over the last four.
.param th={6*tclk}
.param t0={warm*tclk}
vsrc VSRC 0 pwl(0 0.1 {t0+th} 0.1 {t0+th+10n} 0.3 {t0+2*th} 0.3 {t0+2*th+10n} {vdd/2}
+ {t0+3*th} {vdd/2} {t0+3*th+10n} {vdd-0.3} {t0+4*th} {vdd-0.3} {t0+4*th+10n} {vdd-0.1} {t0+5*th} {vdd-0.1})
.tran {tmax} {t0+5*th} 0 {tmax}
.save v(VSRC) v(OUT) v(INP) v(xdut.D)

.control
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
let error = v(OUT) - v(VSRC)
* The 1 kohm of rsrc in the front end carries the pin's current.
let pin_current = (v(VSRC) - v(INP)) / 1e3
let worst = 0
let level = 1
repeat 5
  let t2 = warm*period + 6*period*level
  let t1 = t2 - 4*period
  meas tran err_mean avg error from=$&t1 to=$&t2
  meas tran iin_mean avg pin_current from=$&t1 to=$&t2
  let iin_ua = 1e6 * iin_mean
  echo "level $&level: mean error $&err_mean V"
  print iin_ua
  if abs(err_mean) > worst
    let worst = abs(err_mean)
  end
  let err_mean = 1e9
  let iin_mean = 1e9
  let level = level + 1
end
let err_mv = 1000 * worst
print err_mv
.endc
.end
