.subckt ormvel INP OUT CLK FAST SLOW RST_N READY VDD VSS

* LOGIC
xctrl CLK RST_N FAST SLOW BIAS_GOOD D FASTS MICRO READY VDD VSS ormvel_ctrl

* BIAS AND PHASES
xbias VDD VSS FASTS MICRO VBN VBP VCP ormvel_bias
xgood VDD VSS VBN VBP BIAS_GOOD ormvel_bias_good
xphase VDD VSS CLK D VBN RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_phase

* CORE
xcore VDD VSS INP OUT OUT FASTS MICRO VBN VBP VCP RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB
+ ormvel_core
.ends ormvel
