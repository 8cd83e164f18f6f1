* Ormvel P/Q ripple at half the clock
.include $ROOT/benches/frontend.inc

* RELTOL
* The figure moves by under 2% of its limit at reltol=1e-3 (see the front end). On the runs of
* commit a17dbe9, ripple sample 1 to 3 read 0.3988, 0.0875 and 0.3445 mV at 1e-4 and 0.4044, 0.1196 and
* 0.3205 mV at 1e-3, in 80 s against 50 s each.
.option reltol=1e-3

* The measure averages the last four P/Q pairs, all after the warm-up. Eight pairs from a 26-period
* run read 0.9735 and 0.1579 mV on samples 1 and 2 at reltol=1e-4, four pairs from 20 periods 0.9720
* and 0.1299 mV; the first of the eight pairs still held start-up.
* With VSRC at 0.1 V, OUT comes down from the upper rail and creeps the last millivolts: the period
* means of sample 4 in the clean-clone run of commit bc6a9ab were -4.24, -1.88, -1.12 and -0.96 mV
* from period 10, and its first pair, from period 10.25, read 2.11 mV against 0.32 mV for the
* others. The run is 24 periods, so the four pairs start at period 14.25.
vsrc VSRC 0 0.1
.tran {tmax} {(warm+12)*tclk} 0 {tmax}
.save v(OUT) v(CLK) v(xdut.GP) v(INP)

.control
run
wrdata ripple.txt v(OUT) v(CLK) v(xdut.GP) v(INP)
.endc
.end
