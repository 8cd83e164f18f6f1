* Ormvel distortion, 20 kHz and 0.9 Vpp about mid-supply
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* reltol=1e-3 moves the figure by under 2% of its goal (benches note).
.option reltol=1e-3

* The signal frequency fsig, and the load resistor rl of the front end, are parameters for the
* distortion study (amplifier note, Distortion in fast mode). The sign-off sets neither, so the row
* runs at 20 kHz into 10 kohm and 10 pF; rl=1e15 stands for no resistive load. The run ends one
* signal period after the start-up, so 2 kHz takes about 1,000 clock periods (half an hour).
.param fsig=20k
.csparam fsig={fsig}

* 7 us (14 clock periods) for the start-up, then one whole signal period analysed. One or two
* analysed periods, and later starts, agree within 0.02 dB (benches note).
vsrc VSRC 0 sin({vdd/2} 0.45 {fsig} 0 0 0)
.tran {tmax} {7u + 1/fsig} 0 {tmax}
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
* post.py reads the analysed period from here.
echo "$&fsig" > thd_fsig.txt
.endc
.end
