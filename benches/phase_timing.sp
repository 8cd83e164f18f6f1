* ormvel_phase timing with its divider, two attenuators and the input stage as load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/xschem/ormvel_phase.spice
.include build/xschem/ormvel_scba.spice
.include build/xschem/ormvel_bias.spice
.include build/xschem/ormvel_input.spice

.param vdd=1.2 fast=1 slow=0
.param micro={fast > 0.5 ? 0 : slow}
.param period={fast > 0.5 ? 500n : (micro > 0.5 ? 20u : 5u)}
.csparam period={period}
* X floats in the operating point, so every node gets 1e12 ohm to ground.
* The 1 pA this draws does not move the timing. trtol=20 overrides the configuration's 50, since
* larger values let the divider miss a toggle or stopped a crossing run on CLK (benches note).
* The deck keeps ngspice's default sparse solver: with KLU the operating point at tt in micro-power
* mode failed every stepping method and the transient fallback (clean-clone run of commit 15f3e58),
* and a power-up from 0 V in its place stopped the divider's flip-flop at ff_hot.
.option method=gear reltol=1e-4 rshunt=1e12 trtol=20

* SUPPLY, CLOCK AND DIVIDER
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xbuffer clk clk_source vdd 0 sg13g2_buf_4
vreset reset_b 0 pwl(0 0 100n 0 101n {vdd})
xdivider d d_b clk d_b reset_b vdd 0 sg13g2_dfrbp_1

* BIAS
vfasts fasts 0 {fast*vdd}
vmicro micro 0 {(fast > 0.5 ? 0 : slow)*vdd}
xbias vdd 0 fasts micro vbn vbp vcp ormvel_bias

* DRIVER
vdriver vdd_driver 0 {vdd}
xphase vdd_driver 0 clk d vbn rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_phase

* LOAD, BOTH ATTENUATORS OF THE BUFFER AND THE INPUT STAGE ON THEIR G
* IN of the minus attenuator gets a source like the pin's in place of OUT.
vsource source 0 {vdd/2}
rsource source pin 1k
cpin pin 0 2p
vfeedback feedback_source 0 {vdd/2}
rfeedback feedback_source feedback 1k
cfeedback feedback 0 2p
xplus vdd 0 pin pin g_plus rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_scba
xminus vdd 0 feedback pin g_minus rp rpb pp ppb ap apb gp gpb rq rqb pq pqb aq aqb gq gqb ormvel_scba
* Cm of the input stage goes to ground in place of OUT, which the loop holds at a low impedance.
xinput vdd 0 g_plus g_minus z1 vbn vbp vcp 0 ormvel_input

* Z1 sits on a diode of the gain device's size, near where the loop holds it; left open, it made the
* operating point very slow to find.
xz1 z1 z1 0 0 sg13_lv_nmos w=5u l=1u

.control
set num_threads=1
define earliest(a, b) ((a) + (b) - abs((a) - (b))) / 2
define latest(a, b) ((a) + (b) + abs((a) - (b))) / 2
let stop = 7 * period
* The step limit only bounds the quiet stretches; truncation error sets the step at the edges, and
* the gaps read the same at a limit of a two-hundredth of the period as at a two-thousandth.
let step_max = period / 200
save v(clk) v(d) v(vdd) v(rp) v(rpb) v(pp) v(ppb) v(ap) v(apb) v(gp) v(gpb) v(rq) v(rqb) v(pq) v(pqb) v(aq) v(aqb) v(gq) v(gqb) i(vdriver)
tran 10p $&stop 0 $&step_max

meas tran supply find v(vdd) at=10n
let th = supply / 2
let window = period / 4

* Each figure starts at a failing value, so an edge that cannot be measured fails the run.
let gg = vector(4) * 0 - 1
let settle = vector(4) * 0 - 1
let order = vector(4) * 0 - 1
let margin = vector(4) * 0 - 1
let rpa_out = vector(4) * 0 - 1
let rpa_in = vector(4) * 0 - 1
let rpa_idle = vector(4) * 0 - 1
let lead = vector(4) * 0 - 1
let hold = vector(4) * 0 - 1
let clk_to_d = vector(4) * 0 + 1
let clk_to_phase = vector(4) * 0 - 1
let quiet = vector(4) * 0 + 1

* RISING EDGES
foreach k 0 1 2 3
  unlet t_edge t_from d_new t_d g_out_off gb_out_off a_out_off ab_out_off r_out_on rb_out_on
  unlet p_in_off pb_in_off a_in_on ab_in_on g_in_on gb_in_on r_in_max p_out_max
  let edge = $k + 3
  meas tran t_edge when v(clk)=$&th rise=$&edge
  * $& prints six digits, about 1 ns at 110 us in micro-power mode, which could land after D has
  * already moved, so every search starts 2 ns early. Nothing switches in the 2 ns before an edge.
  let t_from = t_edge - 2e-9
  let t_end = t_edge + window
  meas tran d_new find v(d) at=$&t_end
  if d_new > th
    let g_in = v(gp)
    let gb_in = v(gpb)
    let a_in = v(ap)
    let ab_in = v(apb)
    let p_in = v(pp)
    let pb_in = v(ppb)
    let r_in = v(rp)
    let g_out = v(gq)
    let gb_out = v(gqb)
    let a_out = v(aq)
    let ab_out = v(aqb)
    let r_out = v(rq)
    let rb_out = v(rqb)
    let p_out = v(pq)
    meas tran t_d when v(d)=$&supply*0.9 rise=1 from=$&t_from
  else
    let g_in = v(gq)
    let gb_in = v(gqb)
    let a_in = v(aq)
    let ab_in = v(aqb)
    let p_in = v(pq)
    let pb_in = v(pqb)
    let r_in = v(rq)
    let g_out = v(gp)
    let gb_out = v(gpb)
    let a_out = v(ap)
    let ab_out = v(apb)
    let r_out = v(rp)
    let rb_out = v(rpb)
    let p_out = v(pp)
    meas tran t_d when v(d)=$&supply*0.1 fall=1 from=$&t_from
  end

  * outgoing path opens g and a, then closes r
  meas tran g_out_off when g_out=$&th fall=1 from=$&t_from
  meas tran gb_out_off when gb_out=$&th rise=1 from=$&t_from
  meas tran a_out_off when a_out=$&th fall=1 from=$&t_from
  meas tran ab_out_off when ab_out=$&th rise=1 from=$&t_from
  meas tran r_out_on when r_out=$&th rise=1 from=$&t_from
  meas tran rb_out_on when rb_out=$&th fall=1 from=$&t_from

  * incoming path opens p, then closes a and g
  meas tran p_in_off when p_in=$&th fall=1 from=$&t_from
  meas tran pb_in_off when pb_in=$&th rise=1 from=$&t_from
  meas tran a_in_on when a_in=$&th rise=1 from=$&t_from
  meas tran ab_in_on when ab_in=$&th fall=1 from=$&t_from
  meas tran g_in_on when g_in=$&th rise=1 from=$&t_from
  meas tran gb_in_on when gb_in=$&th fall=1 from=$&t_from

  let g_off = latest(g_out_off, gb_out_off)
  let g_on = earliest(g_in_on, gb_in_on)
  let gg[$k] = g_on - g_off
  let rpa_out[$k] = earliest(r_out_on, rb_out_on) - latest(a_out_off, ab_out_off)
  let rpa_in[$k] = earliest(a_in_on, ab_in_on) - latest(p_in_off, pb_in_off)
  let settle[$k] = g_on - latest(a_in_on, ab_in_on)
  let order[$k] = earliest(a_out_off, ab_out_off) - g_off
  let first = earliest(earliest(g_out_off, gb_out_off), earliest(p_in_off, pb_in_off))
  let clk_to_phase[$k] = first - t_edge
  let clk_to_d[$k] = t_d - t_edge
  let margin[$k] = first - t_d

  * phases that must not move at this edge
  meas tran r_in_max max r_in from=$&t_from to=$&t_end
  meas tran p_out_max max p_out from=$&t_from to=$&t_end
  let quiet[$k] = latest(r_in_max, p_out_max)
end

* FALLING EDGES
foreach k 0 1 2 3
  unlet t_edge t_from d_now a_off ab_off a_on ab_on r_off rb_off p_on pb_on
  let edge = $k + 3
  meas tran t_edge when v(clk)=$&th fall=$&edge
  let t_from = t_edge - 2e-9
  meas tran d_now find v(d) at=$&t_edge
  if d_now > th
    let a_act = v(ap)
    let ab_act = v(apb)
    let r_idle = v(rq)
    let rb_idle = v(rqb)
    let p_idle = v(pq)
    let pb_idle = v(pqb)
  else
    let a_act = v(aq)
    let ab_act = v(aqb)
    let r_idle = v(rp)
    let rb_idle = v(rpb)
    let p_idle = v(pp)
    let pb_idle = v(ppb)
  end
  meas tran a_off when a_act=$&th fall=1 from=$&t_from
  meas tran ab_off when ab_act=$&th rise=1 from=$&t_from
  meas tran a_on when a_act=$&th rise=1 from=$&t_from
  meas tran ab_on when ab_act=$&th fall=1 from=$&t_from
  meas tran r_off when r_idle=$&th fall=1 from=$&t_from
  meas tran rb_off when rb_idle=$&th rise=1 from=$&t_from
  meas tran p_on when p_idle=$&th rise=1 from=$&t_from
  meas tran pb_on when pb_idle=$&th fall=1 from=$&t_from

  let p_start = earliest(p_on, pb_on)
  let rpa_idle[$k] = p_start - latest(r_off, rb_off)
  let hold[$k] = earliest(a_on, ab_on) - latest(a_off, ab_off)
  let lead[$k] = p_start - latest(a_off, ab_off)
end

* SUPPLY CURRENT OVER TWO PERIODS
let t_from = 4 * period
let t_to = 6 * period
meas tran driver_avg avg i(vdriver) from=$&t_from to=$&t_to

let gg_gap_ns = vecmin(gg) * 1e9
let rpa_gap_ns = earliest(earliest(vecmin(rpa_out), vecmin(rpa_in)), vecmin(rpa_idle)) * 1e9
let a_to_g_ns = vecmin(settle) * 1e9
let g_to_a_ns = vecmin(order) * 1e9
let th_ns = vecmin(hold) * 1e9
let th_max_ns = vecmax(hold) * 1e9
let hold_lead_ns = vecmin(lead) * 1e9
let clk_to_d_ns = vecmax(clk_to_d) * 1e9
let clk_to_phase_ns = vecmin(clk_to_phase) * 1e9
let d_margin_ns = vecmin(margin) * 1e9
let quiet_mv = vecmax(quiet) * 1e3
let driver_ua = -driver_avg * 1e6
echo "gg_gap_ns = $&gg_gap_ns"
echo "rpa_gap_ns = $&rpa_gap_ns"
echo "a_to_g_ns = $&a_to_g_ns"
echo "g_to_a_ns = $&g_to_a_ns"
echo "th_ns = $&th_ns"
echo "th_max_ns = $&th_max_ns"
echo "hold_lead_ns = $&hold_lead_ns"
echo "clk_to_d_ns = $&clk_to_d_ns"
echo "clk_to_phase_ns = $&clk_to_phase_ns"
echo "d_margin_ns = $&d_margin_ns"
echo "quiet_mv = $&quiet_mv"
echo "driver_ua = $&driver_ua"
.endc
.end
