* Ormvel handover run for the model's fit
* The core runs with its own bias and phase driver on a clock, with the loop open: the minus
* attenuator takes FB from a source, so the gates see a set difference. FB sits below the pin until
* just after one rising edge and then steps to it. The path that connects at that edge keeps part
* of the old difference for its whole period, because its X shares charge with the pair's gates.
* The same run gives the hold of the phase driver at each falling edge.
.param slow=0
.param micro={fast > 0.5 ? 0 : slow}
.param tclk={fast > 0.5 ? 500n : (micro > 0.5 ? 20u : 5u)}
.param level=0.3 swing=0.08
* Eight periods of warm-up, since at ss_cold the difference at the gates still wanders by a few
* percent from period to period after four.
.param warm=8
.param edge={(warm+0.25)*tclk}

* SUPPLIES
* The supply rises in 10 ns segments from 0 V, as in the front end, since X has no DC path.
vdd VDD 0 pwl(0 0 20n {0.1*vdd} 40n {0.2*vdd} 60n {0.3*vdd} 80n {0.4*vdd} 100n {0.5*vdd} 120n {0.6*vdd}
+ 140n {0.7*vdd} 160n {0.8*vdd} 180n {0.9*vdd} 200n {vdd})
vss VSS 0 0
vfasts FASTS 0 pwl(0 0 200n {fast*vdd})
* MICRO must be driven even in fast mode: left open it floated to about 0.6 V and starved the bias,
* so the driver's a never closed after a falling edge.
vmicro MICRO 0 pwl(0 0 200n {micro*vdd})

* CLOCK AND DIVIDER
* Clock edges of ten 100 ps segments with breakpoints after them, as in the front end: with one
* 1 ns edge a run stopped with "timestep too small" in the clock buffer.
vclk0 CLKSRC clk1 pulse(0 {vdd/10} {tclk/4} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk1 clk1 clk2 pulse(0 {vdd/10} {tclk/4+0.1n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk2 clk2 clk3 pulse(0 {vdd/10} {tclk/4+0.2n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk3 clk3 clk4 pulse(0 {vdd/10} {tclk/4+0.3n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk4 clk4 clk5 pulse(0 {vdd/10} {tclk/4+0.4n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk5 clk5 clk6 pulse(0 {vdd/10} {tclk/4+0.5n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk6 clk6 clk7 pulse(0 {vdd/10} {tclk/4+0.6n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk7 clk7 clk8 pulse(0 {vdd/10} {tclk/4+0.7n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk8 clk8 clk9 pulse(0 {vdd/10} {tclk/4+0.8n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vclk9 clk9 bp0 pulse(0 {vdd/10} {tclk/4+0.9n} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vbp0 bp0 bp1 pulse(0 0 {tclk/4+1.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp1 bp1 bp2 pulse(0 0 {tclk/4+1.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp2 bp2 bp3 pulse(0 0 {tclk/4+1.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp3 bp3 bp4 pulse(0 0 {tclk/4+1.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp4 bp4 bp5 pulse(0 0 {tclk/4+1.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp5 bp5 bp6 pulse(0 0 {tclk/4+2.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp6 bp6 bp7 pulse(0 0 {tclk/4+2.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp7 bp7 bp8 pulse(0 0 {tclk/4+2.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp8 bp8 bp9 pulse(0 0 {tclk/4+2.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vbp9 bp9 0 pulse(0 0 {tclk/4+2.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
xclkbuf CLK CLKSRC VDD VSS sg13g2_buf_2
vreset RESET_B 0 pwl(0 0 300n 0 301n {vdd})
xdivider D DB CLK DB RESET_B VDD VSS sg13g2_dfrbp_1

* BLOCKS
xbias VDD VSS FASTS MICRO VBN VBP VCP ormvel_bias
xphase VDD VSS CLK D VBN RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB ormvel_phase
xcore VDD VSS INP OUT FB FASTS MICRO VBN VBP VCP RP RPB PP PPB AP APB GP GPB RQ RQB PQ PQB AQ AQB GQ GQB
+ ormvel_core

* SOURCES AND LOAD
vsrc VSRC 0 {level}
rsrc VSRC INP 1k
cpin INP 0 2p
vfb FB 0 pwl(0 {level-swing} {edge+30n} {level-swing} {edge+40n} {level})
rload OUT MID 10k
vmid MID 0 {vdd/2}
cload OUT 0 10p

* trtol=20 as in the phase timing deck, whose divider missed a toggle at larger values.
.option trtol=20 klu
.tran {tclk/100} {edge+2*tclk} 0 {tclk/100}
.save v(CLK) v(D) v(AP) v(APB) v(AQ) v(AQB) v(xcore.gpos) v(xcore.gneg) v(FB)

.control
* Twelve digits, as in the step deck, keep the time points of a clock edge apart late in a
* micro-power run.
set numdgt=12
run
wrdata handover v(CLK) v(D) v(AP) v(APB) v(AQ) v(AQB) v(xcore.gpos) v(xcore.gneg) v(FB)
.endc
.end
