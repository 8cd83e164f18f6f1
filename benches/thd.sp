* Ormvel distortion, 20 kHz and 0.9 Vpp about mid-supply
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its goal (benches note).
.option reltol=1e-3

* 7 us (14 clock periods) for the start-up, then one whole signal period analysed. One or two
* analysed periods, and later starts, agree within 0.02 dB (benches note).
vsrc VSRC 0 sin({vdd/2} 0.45 20k 0 0 0)
.tran {tmax} 57u 0 {tmax}
.save v(OUT) v(xdut.D)

.control
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
wrdata thd.txt v(OUT)
.endc
.end
