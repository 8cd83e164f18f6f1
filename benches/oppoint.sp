* Ormvel saturation margins of the amplifier and the bias outputs at the loop bench's levels
.param inject=0
.include $ROOT/benches/held.inc

.control
* Margins are |vds| - vdss of the PSP instance in mV. PSP gives both as magnitudes for either type,
* so abs() only guards a device whose drain and source swap.
define margin_mv(vds, vdss) 1000 * (abs(vds) - vdss)
define lesser(a, b) ((a) + (b) - abs((a) - (b))) / 2

* OUT at 0.1 V, VDD/2 and VDD - 0.1 V, the architecture's levels of the loop bench
set levels = ( low mid high )
let index = 1
let worst_mv = 1000
foreach share 0 0.5 1
  set level = $levels[$&index]
  let index = index + 1
  let target = 0.1 + $share * (supply - 0.2)
  alter vsrc dc = $&target
  op

  let op_error_{$level}_mv = 1000 * (v(OUT) - target)
  let g_{$level}_under_vdd_mv = 1000 * (supply - v(xcore.GNEG))
  let fold_{$level}_under_vdd_mv = 1000 * (supply - v(xcore.xinput.F2))
  let quiescent_{$level}_ua = -1e6 * i(vdd)
  print op_error_{$level}_mv g_{$level}_under_vdd_mv fold_{$level}_under_vdd_mv quiescent_{$level}_ua

  * AMPLIFIER
  * M2 to M11 of the gain stage share every terminal. The output stage's switches are left out.
  let least = 1000
  foreach device m0 m1 m2 m8
    let m = margin_mv(@n.xcore.xinput.x{$device}.nsg13_lv_nmos[vds], @n.xcore.xinput.x{$device}.nsg13_lv_nmos[vdss])
    echo input_{$device}_{$level}_mv = $&m
    let least = lesser(m, least)
  end
  foreach device m3 m4 m5 m6
    let m = margin_mv(@n.xcore.xinput.x{$device}.nsg13_lv_pmos[vds], @n.xcore.xinput.x{$device}.nsg13_lv_pmos[vdss])
    echo input_{$device}_{$level}_mv = $&m
    let least = lesser(m, least)
  end
  let m = margin_mv(@n.xcore.xgain.xm1.nsg13_lv_nmos[vds], @n.xcore.xgain.xm1.nsg13_lv_nmos[vdss])
  echo gain_m1_{$level}_mv = $&m
  let least = lesser(m, least)
  let m = margin_mv(@n.xcore.xgain.xm2.nsg13_lv_pmos[vds], @n.xcore.xgain.xm2.nsg13_lv_pmos[vdss])
  echo gain_m2_{$level}_mv = $&m
  let least = lesser(m, least)
  foreach device m13 m15
    let m = margin_mv(@n.xcore.xoutput.x{$device}.nsg13_lv_pmos[vds], @n.xcore.xoutput.x{$device}.nsg13_lv_pmos[vdss])
    echo output_{$device}_{$level}_mv = $&m
    let least = lesser(m, least)
  end
  foreach device m14 m16
    let m = margin_mv(@n.xcore.xoutput.x{$device}.nsg13_lv_nmos[vds], @n.xcore.xoutput.x{$device}.nsg13_lv_nmos[vdss])
    echo output_{$device}_{$level}_mv = $&m
    let least = lesser(m, least)
  end
  let worst_mv = lesser(least, worst_mv)
  echo worst_{$level}_mv = $&least

  * DIODES
  let m = margin_mv(@n.xcore.xinput.xm7.nsg13_lv_nmos[vds], @n.xcore.xinput.xm7.nsg13_lv_nmos[vdss])
  echo input_m7_{$level}_mv = $&m
  let m = margin_mv(@n.xcore.xoutput.xm3.nsg13_lv_pmos[vds], @n.xcore.xoutput.xm3.nsg13_lv_pmos[vdss])
  echo output_m3_{$level}_mv = $&m
  let m = margin_mv(@n.xcore.xoutput.xm4.nsg13_lv_nmos[vds], @n.xcore.xoutput.xm4.nsg13_lv_nmos[vdss])
  echo output_m4_{$level}_mv = $&m
end
print worst_mv

* BIAS OUTPUTS, THE SAME AT EVERY LEVEL
let vcp_under_vdd_mv = 1000 * (supply - v(VCP))
print vcp_under_vdd_mv
* M12B to M12D carry no current in low-power mode, so only M12A is printed there.
foreach device m13 m14 m17 m18 m19
  let m = margin_mv(@n.xbias.x{$device}.nsg13_lv_nmos[vds], @n.xbias.x{$device}.nsg13_lv_nmos[vdss])
  echo bias_{$device}_mv = $&m
end
foreach device m12a m15 m16
  let m = margin_mv(@n.xbias.x{$device}.nsg13_lv_pmos[vds], @n.xbias.x{$device}.nsg13_lv_pmos[vdss])
  echo bias_{$device}_mv = $&m
end
if modefast > 0.5
  let m = margin_mv(@n.xbias.xm12b.nsg13_lv_pmos[vds], @n.xbias.xm12b.nsg13_lv_pmos[vdss])
  echo bias_m12b_mv = $&m
end
.endc
.end
