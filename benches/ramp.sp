* Ormvel ramp tracking
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its limit. With VSRC at 0 V it stopped a fast-mode
* run at ss_cold with "timestep too small" just after the first clock edge after reset, so fast mode
* runs at trtol=30, set in the control section because a braced .option loses to the plain ones
* (benches note).
.option reltol=1e-3

* VSRC rises from 0 V to VDD in 100 periods in fast mode and 50 in low-power mode. The steeper
* low-power ramp adds tracking lag, which makes the test harder.
* The window opens at 0.1 V, so the ramp starts after the warm-up, whose end the error would
* otherwise carry.
.param tstart={warm*tclk}
.param tramp={fast > 0.5 ? 100*tclk : 50*tclk}
vsrc VSRC 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
* The run stops one period after VSRC passes VDD - 0.1 V, where the window closes.
.tran {tmax} {tstart+tramp*(1-0.1/vdd)+tclk} 0 {tmax}
.save v(VSRC) v(INP) v(OUT) v(xdut.D)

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
