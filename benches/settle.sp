* Ormvel step settling
.include $ROOT/benches/frontend.inc

* 0.2 V steps up and down near each rail and about mid-supply; the moves between groups are not
* judged. Each level is held for the row's limit and the two periods of the final value, 3 us in
* fast mode and 30 us in low-power mode, so a level that never settles reads at least the limit.

* RELTOL
* In low-power mode the figures move by under 1% at reltol=1e-3 (see the front end): ts_us read
* 2.675, 6.258 and 2.558 us at tt, ss_cold and ff_hot in the sign-off run of commit a17dbe9 at 1e-4,
* and 2.696, 6.258 and 2.554 us at 1e-3 in scratch runs with ctrl's settling count, with edge_mv
* 0.46, 0.41 and 0.52 mV against 0.47, 0.46 and 0.51 mV. Fast mode stays at 1e-4, because its
* edge_mv, a peak of a fraction of a millivolt, read 0.91 and 1.86 mV at tt and ff_hot at 1e-3
* against 0.47 and 0.58 mV. The control section sets it: ngspice applies a braced expression in an
* .option line before the plain ones, which then win.
.param th={fast > 0.5 ? 3u : 30u}
.param t0={warm*tclk + th}
.param lo1=0.1 lo2=0.3 mid1={vdd/2-0.1} mid2={vdd/2+0.1} hi1={vdd-0.3} hi2={vdd-0.1}
vsrc VSRC 0 pwl(0 {lo1} {t0} {lo1} {t0+10n} {lo2} {t0+th} {lo2} {t0+th+10n} {lo1}
+ {t0+2*th} {lo1} {t0+2*th+10n} {mid1} {t0+3*th} {mid1} {t0+3*th+10n} {mid2}
+ {t0+4*th} {mid2} {t0+4*th+10n} {mid1} {t0+5*th} {mid1} {t0+5*th+10n} {hi1}
+ {t0+6*th} {hi1} {t0+6*th+10n} {hi2} {t0+7*th} {hi2} {t0+7*th+10n} {hi1} {t0+8*th} {hi1})
.tran {tmax} {t0+8*th} 0 {tmax}
.save v(VSRC) v(OUT) v(CLK)

.control
if modefast < 0.5
  option reltol=1e-3
end
run
wrdata settle.txt v(VSRC) v(OUT) v(CLK)
.endc
.end
