* SUPPLIES AND MODE
* ctrl is left out: with the clock held its flip-flops are bistable in .op. FASTS comes from the
* deck instead, and the phase driver sees CLK and D high, so path P drives G and path Q sits in
* reset. With CLK held low the driver's own D latch would be bistable too.
.csparam supply={vdd}
.param slow=0
.param micro={fast > 0.5 ? 0 : slow}
.csparam modefast={fast}
.csparam modemicro={micro}
vdd VDD 0 {vdd}
vss VSS 0 0
vfasts FASTS 0 {fast*vdd}
vmicro MICRO 0 {(fast > 0.5 ? 0 : slow)*vdd}
vclkhold CLKHOLD 0 {vdd}
vdhold DHOLD 0 {vdd}

* BLOCKS
.include $ROOT/spice/ormvel_core.spice
.include $ROOT/build/xschem/ormvel_bias.spice
.include $ROOT/build/xschem/ormvel_phase.spice
xbias VDD VSS FASTS MICRO VBN VBP VCP ormvel_bias
xphase VDD VSS CLKHOLD DHOLD VBN RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_phase
xcore VDD VSS INP OUT FB FASTS MICRO VBN VBP VCP RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB
+ ormvel_core

* SOURCE, LOOP BREAK AND LOAD
vsrc VSRC 0 dc {vdd/2} ac 1
rsrc VSRC INP 1k
cpin INP 0 2p
vinject FB OUT dc 0 ac {inject}
rload OUT MID 10k
vmid MID 0 {vdd/2}
cload OUT 0 10p

* CHARGE OF THE FLOATING NODES
* Each X gets (C1 A + C2 VDD)/(C1 + C2) of its own path through 1 Mohm, far stronger than the
* leakage that would otherwise set it. E follows A at every frequency, so the resistor carries
* no signal and makes no noise.
exposp XPOSP 0 vol='(v(xcore.xatp.a_p) + 2*v(VDD))/3'
rxposp XPOSP xcore.xatp.x_p 1meg noisy=0
exposq XPOSQ 0 vol='(v(xcore.xatp.a_q) + 2*v(VDD))/3'
rxposq XPOSQ xcore.xatp.x_q 1meg noisy=0
exnegp XNEGP 0 vol='(v(xcore.xatn.a_p) + 2*v(VDD))/3'
rxnegp XNEGP xcore.xatn.x_p 1meg noisy=0
exnegq XNEGQ 0 vol='(v(xcore.xatn.a_q) + 2*v(VDD))/3'
rxnegq XNEGQ xcore.xatn.x_q 1meg noisy=0

* BIAS PROBE
* One stage unit on VBN shows the mode's bias current.
vprobe PROBE 0 {vdd/2}
xprobe PROBE VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
