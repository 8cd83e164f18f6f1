Ormvel ctrl netlist on kit cells, divider delay and mode synchronisers
.param vdd=1.2
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/ctrl/ormvel_ctrl.spice

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK, 2 MHz through a kit buffer
VCLK clk_src 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
XCLKBUF clk clk_src vdd 0 sg13g2_buf_1

* RESET, MODE AND BIAS
* RST_N rises between the second and third rising edges, FAST between the fifth and sixth.
* SLOW and BIAS_GOOD are high throughout, so ctrl leaves reset in micro-power mode and goes to
* fast mode, which SLOW does not hold back.
VRST rst_src 0 PWL(0 0 1000n 0 1001n {vdd})
RRST rst_src rst_n 1k
VFAST fast_src 0 PWL(0 0 2100n 0 2101n {vdd})
RFAST fast_src fast 1k
VSLOW slow_src 0 {vdd}
RSLOW slow_src slow 1k
VGOOD good_src 0 {vdd}
RGOOD good_src bias_good 1k

XCTRL clk rst_n fast slow bias_good d fasts micro ready vdd 0 ormvel_ctrl

* LOADS
* the phase driver and bias inputs are estimated as kit inverters and 10 fF of wire
XLOADD1 d_load1 d vdd 0 sg13g2_inv_1
XLOADD2 d_load2 d vdd 0 sg13g2_inv_1
XWIRED d 0 cparasitic c=10f
XLOADF fasts_load fasts vdd 0 sg13g2_inv_1
XWIREF fasts 0 cparasitic c=10f
XLOADM micro_load micro vdd 0 sg13g2_inv_1
XWIREM micro 0 cparasitic c=10f

.control
set num_threads=1
save clk d fasts micro
tran 0.1n 3100n

* first D rise and fall after reset
meas tran d_rise_s trig v(clk) val=$&half rise=3 targ v(d) val=$&half rise=1
meas tran d_fall_s trig v(clk) val=$&half rise=4 targ v(d) val=$&half fall=1
let d_delay_ns = 1e9 * d_rise_s
if d_fall_s > d_rise_s
  let d_delay_ns = 1e9 * d_fall_s
end

* FASTS stays low through the first edge after FAST rises and is high after the second
meas tran fasts_before max v(fasts) from=1100n to=2745n
meas tran fasts_after min v(fasts) from=2760n to=3000n
let fasts_ok = 0
if fasts_before < low
  if fasts_after > high
    let fasts_ok = 1
  end
end

* MICRO is high from the second rising edge after the release until FASTS rises, and falls at
* the same edge
meas tran micro_before min v(micro) from=1800n to=2745n
meas tran micro_after max v(micro) from=2760n to=3000n
meas tran micro_reset max v(micro) from=0 to=1745n
let micro_ok = 0
if micro_before > high
  if micro_after < low
    if micro_reset < low
      let micro_ok = 1
    end
  end
end

print d_delay_ns fasts_ok micro_ok
.endc

.end
