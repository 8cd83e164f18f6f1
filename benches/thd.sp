* Ormvel distortion, 20 kHz and 0.9 Vpp about mid-supply
.include $ROOT/benches/frontend.inc

* RELTOL
* The figure moves by under 2% of its goal at reltol=1e-3 (see the front end). On the run of
* commit a17dbe9 at tt it read -51.22 dBc at 1e-4 and -51.14 dBc at 1e-3, in 372 s against 239 s.
.option reltol=1e-3

* 7 us (14 clock periods) for the start-up, then one whole signal period analysed: 114 clock
* periods in fast mode. At tt the result moved by 0.02 dB between one and two analysed periods and
* between starts at 10 us and 50 us, and not at all between reltol=1e-3 and 1e-4.
vsrc VSRC 0 sin({vdd/2} 0.45 20k 0 0 0)
.tran {tmax} 57u 0 {tmax}
.save v(OUT)

.control
run
wrdata thd.txt v(OUT)
.endc
.end
