* Ormvel step pair for the model bench
.include $ROOT/benches/frontend.inc

* The 0.2 V pair of the settle bench at 0.1 V and 0.3 V, its slowest pair at every corner in the
* sign-off run of commit ec04b03. The first step comes after the ripple deck's warm-up, which is
* measured with VSRC at 0.1 V.
* reltol=1e-3 moves these settling times by under 1%: settle at tt and at ss_cold in fast mode read
* 0.555 and 0.879 us, and 0.873 and 0.631 us, for this pair at 1e-4, and 0.560 and 0.879 us, and
* 0.869 and 0.625 us at 1e-3 (runs of commit a17dbe9, 220 s against 137 s), and settle runs at 1e-3
* too.
.option reltol=1e-3
.param th=3u
.param t0={(warm+2)*tclk}
.param lo1=0.1 lo2=0.3
vsrc VSRC 0 pwl(0 {lo1} {t0} {lo1} {t0+10n} {lo2} {t0+th} {lo2} {t0+th+10n} {lo1} {t0+2*th} {lo1})
.tran {tmax} {t0+2*th} 0 {tmax}
.save v(VSRC) v(OUT) v(CLK)

.control
run
wrdata steps v(VSRC) v(OUT) v(CLK)
.endc
.end
