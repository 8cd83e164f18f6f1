* Ormvel ramp tracking
.include $ROOT/benches/frontend.inc

* RELTOL
* The figure moves by under 2% of its limit at reltol=1e-3 (see the front end). On the runs of
* commit a17dbe9, ss_cold in fast mode read 9.001 mV at 1e-4 and 8.977 mV at 1e-3 (357 s against
* 214 s), tt in low-power mode 4.226 and 4.114 mV (185 s against 119 s). With VSRC at 0 V, ss_cold
* in fast mode then stopped with "timestep too small" on INP 3.5 ns after the first rising edge
* after reset (sign-off run of commit 732539d). trtol=30 passes it, in 317 s, and reads 8.975 mV.
* It costs 10% in fast mode and 14% in low-power mode (sign-off run of commit 521bc1b), so only fast
* mode takes it, in the control section: ngspice applies a braced expression in an .option line
* before the plain ones, which then win.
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
.save v(VSRC) v(INP) v(OUT)

.control
if modefast > 0.5
  option trtol=30
end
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
