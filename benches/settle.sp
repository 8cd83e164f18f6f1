* Ormvel step settling
.include $ROOT/benches/frontend.inc
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice

* 0.2 V steps up and down near each rail and about mid-supply; the moves between groups are not
* judged. Each level is held for the row's limit and the two periods of the final value, 3 us in
* fast mode, 30 us in low-power mode and 120 us in micro-power mode, so a level that never settles
* reads at least the limit.
* The first step comes two periods after the warm-up, which OUT needs at 0.1 V at ss_cold.

* Low-power mode runs at reltol=1e-3, which moves its figures by under 1%. Fast mode stays at 1e-4,
* since its edge_mv, a sub-millivolt peak, doubles at 1e-3. The control section sets it, because a
* braced .option loses to the plain ones (benches note).
* Low-power mode also runs at trtol=20: at 50 the run at ss_cold stopped with "Timestep too small"
* at 73.9 us in the clean-clone run of commit 904b694. Reruns of that run folder at 20 and at 7, and
* with the sparse solver in place of KLU, each went through and read 2.13 us on the step at 60 us
* (benches note).
.param th={fast > 0.5 ? 3u : (micro > 0.5 ? 120u : 30u)}
.param t0={(warm+2)*tclk}
.param lo1=0.1 lo2=0.3 mid1={vdd/2-0.1} mid2={vdd/2+0.1} hi1={vdd-0.3} hi2={vdd-0.1}
vsrc VSRC 0 pwl(0 {lo1} {t0} {lo1} {t0+10n} {lo2} {t0+th} {lo2} {t0+th+10n} {lo1}
+ {t0+2*th} {lo1} {t0+2*th+10n} {mid1} {t0+3*th} {mid1} {t0+3*th+10n} {mid2}
+ {t0+4*th} {mid2} {t0+4*th+10n} {mid1} {t0+5*th} {mid1} {t0+5*th+10n} {hi1}
+ {t0+6*th} {hi1} {t0+6*th+10n} {hi2} {t0+7*th} {hi2} {t0+7*th+10n} {hi1} {t0+8*th} {hi1})
.tran {tmax} {t0+8*th} 0 {tmax}
.save v(VSRC) v(OUT) v(CLK) v(xdut.D)

.control
if modefast < 0.5
  option reltol=1e-3
end
if modefast + modemicro < 0.5
  option trtol=20
  set xtrtol=20
end
run
* A deck whose ctrl never ran (D stuck) fails rather than measure a buffer with its phases frozen.
meas tran d_span pp v(xdut.D) from=$&after_reset
if d_span < supply/2
  echo "error: D never toggled after reset, so ctrl did not run"
  quit 1
end
wrdata settle.txt v(VSRC) v(OUT) v(CLK)
.endc
.end
