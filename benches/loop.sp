* Ormvel loop gain with the attenuators held in one phase
.param inject=1
.include $ROOT/benches/held.inc

.control
set worst = 1000
foreach level 0.1 0.5 0.9
  let target = 0.1 + $level * (supply - 0.2)
  alter vsrc dc = $&target
  alter vsrc ac = 0
  op
  let op_error_mv = 1000 * (v(OUT) - target)
  let iu_ua = -1e6 * i(vprobe)
  let quiescent_ua = -1e6 * i(vdd)
  print op_error_mv iu_ua quiescent_ua
  if abs(op_error_mv) > 20
    echo "error: OUT - VSRC is $&op_error_mv mV at the operating point, over 20 mV"
    quit 1
  end
  ac dec 20 10 1g
  let loop = -v(OUT) / v(FB)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  wrdata loop_gain_$level gain_db phase_deg
  meas ac fc when gain_db=0 fall=1
  meas ac phase_at_fc find phase_deg at=fc
  meas ac dc_gain_db find gain_db at=10
  let margin = 180 + phase_at_fc
  let fc_mhz = fc / 1e6
  let gbw_mhz = 3 * fc_mhz
  print margin fc_mhz gbw_mhz dc_gain_db
  if margin < $worst
    set worst = "$&margin"
  end
end
let pm_deg = $worst
print pm_deg
.endc
.end
