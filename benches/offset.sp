* Ormvel input offset
.include $ROOT/benches/frontend.inc

* RELTOL
* The figure moves by under 2% of its limit at reltol=1e-3 (see the front end). On the runs of
* commit a17dbe9, fast-mode samples 1 and 2 read 4.333 and -2.577 mV at 1e-4 and 4.264 and -2.686 mV at
* 1e-3 (39 s against 25 s); low-power sample 1 read 4.080 and 4.082 mV (24 s against 15 s).
.option reltol=1e-3

* OUT repeats every P/Q pair of periods once settled, so the mean over one pair is the mean over
* eight (offset samples 1 and 2 at tt, both modes). The deck runs at tt alone, so it waits warm_tt.
vsrc VSRC 0 {vdd/2}
.tran {tmax} {(warm_tt+2)*tclk} 0 {tmax}
.save v(VSRC) v(OUT)

.control
run
let error = v(OUT) - v(VSRC)
let t1 = warm_tt*period
let t2 = t1 + 2*period
meas tran vos avg error from=$&t1 to=$&t2
let vos_mv = 1000 * vos
print vos_mv
.endc
.end
