* ormvel_scba attenuation at three input levels, phases from ormvel_phase, input stages as load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/xschem/ormvel_phase.spice
.include build/xschem/ormvel_scba.spice
.include build/xschem/ormvel_bias.spice
.include build/xschem/ormvel_input.spice

.param vdd=1.2 fast=1
.param period={fast > 0.5 ? 500n : 5u}
.csparam period={period}
* The input stages settle about 3.5 us after the bias starts at ss_cold, so fast mode waits ten periods.
.param first_edge={fast > 0.5 ? 10 : 6}
.csparam first_edge={first_edge}

.option method=gear reltol=1e-4

* SUPPLY, CLOCK AND DIVIDER
* Start from zero with a supply ramp, since X floats and has no operating point.
vdd vdd 0 pwl(0 0 50n {vdd})
vclk clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xbuffer clk clk_source vdd 0 sg13g2_buf_4
vreset reset_b 0 pwl(0 0 150n 0 151n {vdd})
xdivider d d_b clk d_b reset_b vdd 0 sg13g2_dfrbp_1
vfasts fasts 0 pwl(0 0 50n {fast*vdd})
vmicro micro 0 0
xbias vdd 0 fasts micro vbn vbp vcp ormvel_bias
xphase vdd 0 clk d vbn rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_phase

* ONE ATTENUATOR A LEVEL, EACH FROM ITS OWN SOURCE AND INTO ITS OWN INPUT STAGE
* The other gate of each pair sits at the ideal G, so the pair's tail splits as in the loop. Z1 sits
* on a diode of the gain device's size, and Cm goes to ground in place of OUT.
vlow source_low 0 pwl(0 0 50n 0.1)
rlow source_low pin_low 1k
clow pin_low 0 2p
xlow vdd 0 pin_low pin_low g_low rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_scba
eother_low other_low 0 vol='v(source_low)/3 + 2*v(vdd)/3'
xinput_low vdd 0 g_low other_low z1_low vbn vbp vcp 0 ormvel_input
xz1_low z1_low z1_low 0 0 sg13_lv_nmos w=5u l=1u

vmid source_mid 0 pwl(0 0 50n {vdd/2})
rmid source_mid pin_mid 1k
cmid pin_mid 0 2p
xmid vdd 0 pin_mid pin_mid g_mid rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_scba
eother_mid other_mid 0 vol='v(source_mid)/3 + 2*v(vdd)/3'
xinput_mid vdd 0 g_mid other_mid z1_mid vbn vbp vcp 0 ormvel_input
xz1_mid z1_mid z1_mid 0 0 sg13_lv_nmos w=5u l=1u

vhigh source_high 0 pwl(0 0 50n {vdd-0.1})
rhigh source_high pin_high 1k
chigh pin_high 0 2p
xhigh vdd 0 pin_high pin_high g_high rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_scba
eother_high other_high 0 vol='v(source_high)/3 + 2*v(vdd)/3'
xinput_high vdd 0 g_high other_high z1_high vbn vbp vcp 0 ormvel_input
xz1_high z1_high z1_high 0 0 sg13_lv_nmos w=5u l=1u

.control
set num_threads=1
define latest(a, b) ((a) + (b) + abs((a) - (b))) / 2
let stop = (first_edge + 2) * period
let step_max = period / 1000
save v(clk) v(d) v(vdd) v(g_low) v(g_mid) v(g_high) v(xlow.a_p) v(xlow.x_p) v(xlow.a_q) v(xlow.x_q)
tran 10p $&stop 0 $&step_max uic

meas tran supply find v(vdd) at=100n
let th = supply / 2
let level = vector(3)
let level[0] = 0.1
let level[1] = supply / 2
let level[2] = supply - 0.1

* MEAN G OVER ONE P AND ONE Q PERIOD
* The window starts 20 ns after the edge, once G has been handed over.
let mean_p = vector(3) * 0 - 10
let mean_q = vector(3) * 0 + 10
let droop = vector(2) * 0 + 10
let ripple = vector(2) * 0 + 10
foreach k 0 1
  unlet t_edge d_now g0 g1 g2 e0 e1 e2 s0 s1 s2 pp0 pp1 pp2
  let edge = $k + first_edge
  meas tran t_edge when v(clk)=$&th rise=$&edge
  let t_start = t_edge + 20n
  let t_stop = t_edge + period - 2n
  let t_late = t_edge + period / 2 + 0.3 * period
  meas tran d_now find v(d) at=$&t_start
  meas tran g0 avg v(g_low) from=$&t_start to=$&t_stop
  meas tran g1 avg v(g_mid) from=$&t_start to=$&t_stop
  meas tran g2 avg v(g_high) from=$&t_start to=$&t_stop
  meas tran s0 find v(g_low) at=$&t_start
  meas tran s1 find v(g_mid) at=$&t_start
  meas tran s2 find v(g_high) at=$&t_start
  meas tran e0 find v(g_low) at=$&t_stop
  meas tran e1 find v(g_mid) at=$&t_stop
  meas tran e2 find v(g_high) at=$&t_stop
  meas tran pp0 pp v(g_low) from=$&t_start to=$&t_stop
  meas tran pp1 pp v(g_mid) from=$&t_start to=$&t_stop
  meas tran pp2 pp v(g_high) from=$&t_start to=$&t_stop
  let ripple[$k] = latest(latest(pp0, pp1), pp2)
  if d_now > th
    let mean_p[0] = g0
    let mean_p[1] = g1
    let mean_p[2] = g2
  else
    let mean_q[0] = g0
    let mean_q[1] = g1
    let mean_q[2] = g2
  end
  let drift = abs(e0 - s0)
  if abs(e1 - s1) > drift
    let drift = abs(e1 - s1)
  end
  if abs(e2 - s2) > drift
    let drift = abs(e2 - s2)
  end
  let droop[$k] = drift
end

* RESET LEFT ON A AND X OF THE IDLE PATH WHEN ITS RESET ENDS, INPUT AT 0.1 V
let reset_left = vector(2) * 0 + 10
foreach k 0 1
  unlet t_edge d_now a_left x_left
  let edge = $k + first_edge
  meas tran t_edge when v(clk)=$&th fall=$&edge
  meas tran d_now find v(d) at=$&t_edge
  if d_now > th
    meas tran a_left find v(xlow.a_q) at=$&t_edge
    meas tran x_left find v(xlow.x_q) at=$&t_edge
  else
    meas tran a_left find v(xlow.a_p) at=$&t_edge
    meas tran x_left find v(xlow.x_p) at=$&t_edge
  end
  let reset_left[$k] = latest(abs(supply - a_left), abs(supply - x_left))
end

let ideal = level / 3 + 2 * supply / 3
let err_p = (mean_p - ideal) * 1e3
let err_q = (mean_q - ideal) * 1e3
let step = abs(mean_p - mean_q) * 1e3
let droop_mv = vecmax(droop) * 1e3
let hold_pp_mv = vecmax(ripple) * 1e3
let reset_left_mv = vecmax(reset_left) * 1e3
let err_p_low_mv = abs(err_p[0])
let err_p_mid_mv = abs(err_p[1])
let err_p_high_mv = abs(err_p[2])
let err_q_low_mv = abs(err_q[0])
let err_q_mid_mv = abs(err_q[1])
let err_q_high_mv = abs(err_q[2])
let step_low_mv = step[0]
let step_mid_mv = step[1]
let step_high_mv = step[2]

* SPLIT THE P ERROR INTO GAIN, OFFSET AND REST
* A ratio error from the wire load on X scales with VDD - IN and cancels between the two attenuators.
* The offset is what the switches leave on X, and the rest is its signal-dependent part.
let span = level[2] - level[0]
let gain_error_pct = (err_p[0] - err_p[2]) / span / 1e3 * 3 * 100
let offset_mv = err_p[2] - (err_p[0] - err_p[2]) / span * 0.1
let slope = (err_p[0] - err_p[2]) / span
let nonlinear_mv = err_p[1] - (err_p[2] + slope * (level[2] - level[1]))

echo "err_p_low_mv = $&err_p_low_mv"
echo "err_p_mid_mv = $&err_p_mid_mv"
echo "err_p_high_mv = $&err_p_high_mv"
echo "err_q_low_mv = $&err_q_low_mv"
echo "err_q_mid_mv = $&err_q_mid_mv"
echo "err_q_high_mv = $&err_q_high_mv"
echo "step_low_mv = $&step_low_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "step_high_mv = $&step_high_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_mv = $&offset_mv"
echo "nonlinear_mv = $&nonlinear_mv"
echo "droop_mv = $&droop_mv"
echo "hold_pp_mv = $&hold_pp_mv"
echo "reset_left_mv = $&reset_left_mv"
.endc
.end
