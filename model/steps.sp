* Ormvel step pair for the model bench
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* The 0.2 V pair of the settle bench at 0.1 V and 0.3 V, the figure's slowest pair in fast mode.
* The first step comes after the ripple deck's warm-up, which is measured with VSRC at 0.1 V. Each
* level lasts 3 us in fast mode, as in settle, and four periods in low-power and micro-power mode: a
* step must settle before the last two periods of its level, which give its final value.
* Fast mode runs at reltol=1e-4, as settle does: at 1e-3 the clock edges moved OUT by 2 mV on the
* 0.3 V level at ff_hot, so the transistor step never settled (model note). Micro-power mode stays at
* 1e-4 too, since 1e-3 moved its error figure by 0.37 points at ss_cold. The control section sets
* low-power mode's 1e-3, because a braced .option loses to the plain ones.
.param th={fast > 0.5 ? 3u : 4*tclk}
.param t0={(warm+2)*tclk}
.param lo1=0.1 lo2=0.3
vsrc VSRC 0 pwl(0 {lo1} {t0} {lo1} {t0+10n} {lo2} {t0+th} {lo2} {t0+th+10n} {lo1} {t0+2*th} {lo1})
.tran {tmax} {t0+2*th} 0 {tmax}
.save v(VSRC) v(OUT) v(CLK)

.control
if modefast < 0.5
  if modemicro < 0.5
    option reltol=1e-3
  end
end
* wrdata prints nine digits by default, which at 105 us in micro-power mode made clock-edge
* time points coincide, so the file's time no longer increased.
set numdgt=12
run
wrdata steps v(VSRC) v(OUT) v(CLK)
.endc
.end
