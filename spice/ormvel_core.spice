.subckt ormvel_core VDD VSS INP OUT FB FASTS MICRO VBN VBP VCP
+ RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB

* ATTENUATORS
* Both pre-charge from INP, so the charge that C1 takes each cycle never comes from OUT. FB is OUT
* at the level above; the pin lets the loop bench break the loop at the minus attenuator.
xatp VDD VSS INP INP GPOS RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_scba
xatn VDD VSS FB INP GNEG RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_scba

* AMPLIFIER
xinput VDD VSS GPOS GNEG Z1 VBN VBP VCP OUT ormvel_input
xgain VDD VSS Z1 K VBP ormvel_gain
xoutput VDD VSS K OUT FASTS MICRO ormvel_output
.ends ormvel_core
