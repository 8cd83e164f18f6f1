* Ormvel loop gain with the attenuators held in one phase
.param inject=1
.include $ROOT/benches/held.inc

.control
* OUT at 0.1 V, 0.2 V, VDD/2, VDD - 0.2 V and VDD - 0.1 V
* The margin is least near VDD - 0.2 V in low-power mode, not at the rail levels, so the levels
* 0.2 V in from the rails stay beside them (amplifier note).
set levels = ( bottom low mid high top )
set worst = 1000
let index = 1
foreach offset 0.1 0.2 0 -0.2 -0.1
  set level = $levels[$&index]
  let index = index + 1
  let target = $offset
  if index = 4
    let target = supply / 2
  end
  if index > 4
    let target = supply + $offset
  end
  alter vsrc dc = $&target
  alter vsrc ac = 0
  op
  let op_error = 1000 * (v(OUT) - target)
  let op_error_{$level}_mv = op_error
  let iu_ua = -1e6 * i(vprobe)
  let quiescent_{$level}_ua = -1e6 * i(vdd)
  print op_error_{$level}_mv iu_ua quiescent_{$level}_ua
  if abs(op_error) > 20
    echo "error: OUT - VSRC is $&op_error mV at the operating point, over 20 mV"
    quit 1
  end

  ac dec 20 10 1g
  let loop = -v(OUT) / v(FB)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  wrdata loop_gain_$level gain_db phase_deg
  meas ac fc_{$level}_hz when gain_db=0 fall=1
  meas ac phase_at_fc_{$level}_deg find phase_deg at=fc_{$level}_hz
  meas ac dc_gain_{$level}_db find gain_db at=10
  let margin = 180 + phase_at_fc_{$level}_deg
  let margin_{$level}_deg = margin
  let gbw_{$level}_mhz = 3 * fc_{$level}_hz / 1e6
  print margin_{$level}_deg gbw_{$level}_mhz
  if margin < $worst
    set worst = "$&margin"
  end
end
let pm_deg = $worst
print pm_deg
.endc
.end
