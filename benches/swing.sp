* Ormvel output swing with the input overdriven
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its limit. Fast mode runs at trtol=30, as the ramp
* deck does, since VSRC at 0 V stopped it in the same place (benches note).
.option reltol=1e-3

* VSRC at 0 V for the warm-up and twelve periods, then at VDD for twelve; the mean is taken over
* the last four of each. OUT still creeps toward the rail at the end of each level (about 2 mV a
* period at tt, fast), so shorter levels would read a larger gap.
.param th={12*tclk}
.param t1={warm*tclk + th}
vsrc VSRC 0 pwl(0 0 {t1} 0 {t1+10n} {vdd} {t1+th} {vdd})
.tran {tmax} {t1+th} 0 {tmax}
.save v(OUT) v(xdut.D)

.control
if modefast > 0.5
  option trtol=30
  set xtrtol=30
end
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
let t2 = (warm + 12)*period
let t1 = t2 - 4*period
meas tran out_low avg v(OUT) from=$&t1 to=$&t2
let t2 = (warm + 24)*period
let t1 = t2 - 4*period
meas tran out_high avg v(OUT) from=$&t1 to=$&t2
let gap_low_mv = 1000 * out_low
let gap_high_mv = 1000 * (supply - out_high)
print gap_low_mv gap_high_mv
let gap_mv = max(gap_low_mv, gap_high_mv)
print gap_mv
.endc
.end
