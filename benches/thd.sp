* Ormvel distortion, 20 kHz and 0.9 Vpp about mid-supply
.include $ROOT/benches/frontend.inc

* One signal period to settle, two analysed: 300 clock periods in fast mode.
vsrc VSRC 0 sin({vdd/2} 0.45 20k 0 0 0)
.tran {tmax} 150u 0 {tmax}
.save v(OUT)

.control
run
wrdata thd.txt v(OUT)
.endc
.end
