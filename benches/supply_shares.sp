* Ormvel supply current by block
* The supply deck's run with each block of the buffer fed through its own 0 V source, outside CI.
* The hierarchy is written out here, so it must follow spice/ormvel.spice and spice/ormvel_core.spice.
.include $ROOT/benches/sources.inc
.include $ROOT/build/ctrl/ormvel_ctrl.spice
.include $ROOT/build/xschem/ormvel_scba.spice
.include $ROOT/build/xschem/ormvel_input.spice
.include $ROOT/build/xschem/ormvel_gain.spice
.include $ROOT/build/xschem/ormvel_output.spice

.subckt ormvel_split INP OUT CLK FAST SLOW RST_N READY VDD VSS
vctrl VDD vdd_ctrl 0
vbias VDD vdd_bias 0
vgood VDD vdd_good 0
vphase VDD vdd_phase 0
vattenuators VDD vdd_attenuators 0
vinput VDD vdd_input 0
vgain VDD vdd_gain 0
voutput VDD vdd_output 0
xctrl CLK RST_N FAST SLOW BIAS_GOOD D FASTS MICRO READY vdd_ctrl VSS ormvel_ctrl
xbias vdd_bias VSS FASTS MICRO VBN VBP VCP ormvel_bias
xgood vdd_good VSS VBN VBP BIAS_GOOD ormvel_bias_good
xphase vdd_phase VSS CLK D VBN RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_phase
xatp vdd_attenuators VSS INP INP GPOS RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_scba
xatn vdd_attenuators VSS OUT INP GNEG RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_scba
xinput vdd_input VSS GPOS GNEG Z1 VBN VBP VCP OUT ormvel_input
xgain vdd_gain VSS Z1 K VBP ormvel_gain
xoutput vdd_output VSS K OUT FASTS MICRO ormvel_output
.ends ormvel_split

vsrc VSRC 0 {vdd/2}
xdut INP OUT CLK FAST SLOW RST_N READY VDD VSS ormvel_split
.tran {tmax} {(warm_tt+2)*tclk} 0 {tmax}

.control
run
let t1 = warm_tt*period
let t2 = t1 + 2*period
foreach block ctrl bias good phase attenuators input gain output
  meas tran mean_$block avg i(v.xdut.v$block) from=$&t1 to=$&t2
  let share_{$block}_ua = 1e6*mean_$block
  print share_{$block}_ua
end
let pin_ua = 1e6*(mean_ctrl + mean_bias + mean_good + mean_phase + mean_attenuators + mean_input + mean_gain + mean_output)
print pin_ua
.endc
.end
