.include $ROOT/benches/sources.inc

* BUFFER
.include $ROOT/spice/ormvel.spice
.include $ROOT/spice/ormvel_core.spice
xdut INP OUT CLK FAST SLOW RST_N READY VDD VSS ormvel
