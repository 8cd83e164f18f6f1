* Ormvel supply current
.include $ROOT/benches/frontend.inc
* LOGIC AS KIT TRANSISTORS
* The row counts every block's current, ctrl's too, so ctrl runs as its cells' transistors here.
.include $ROOT/build/ctrl/ormvel_ctrl.spice

vsrc VSRC 0 {vdd/2}
* The row is judged at tt alone, so the deck waits warm_tt.
.tran {tmax} {(warm_tt+2)*tclk} 0 {tmax}
.save i(vdd) v(OUT) v(xdut.VBN) v(xdut.D)

.control
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
let t1 = warm_tt*period
let t2 = t1 + 2*period
let idd = -i(vdd)
meas tran idd_mean avg idd from=$&t1 to=$&t2
let idd_ua = 1e6 * idd_mean
print idd_ua
.endc
.end
