* Ormvel input offset
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its limit (benches note).
.option reltol=1e-3

* OUT repeats every P/Q pair of periods once settled, so the mean over one pair is the mean over
* eight (offset samples 1 and 2 at tt, both modes). The deck runs at tt alone, so it waits warm_tt.
vsrc VSRC 0 {vdd/2}
.tran {tmax} {(warm_tt+2)*tclk} 0 {tmax}
.save v(VSRC) v(OUT) v(xdut.D)

.control
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
let error = v(OUT) - v(VSRC)
let t1 = warm_tt*period
let t2 = t1 + 2*period
meas tran vos avg error from=$&t1 to=$&t2
let vos_mv = 1000 * vos
print vos_mv
.endc
.end
