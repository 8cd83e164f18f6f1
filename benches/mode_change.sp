* Ormvel mode change while running
* The buffer runs in one mode with VSRC held, then FAST and the clock change together, as the
* system switches them. OUT's excursion and its return to within 2 mV of its new level are timed
* from the first rising edge at which FASTS has changed. A reset pulse in the new mode follows.
.param start=1
.param level={vdd/2}
* RST_N first rises after two periods of the first clock, as in the other benches, or later.
.param release=0
.param trelease={release > 0 ? release : 2*tclk0}
.param tfast=500n tslow=5u
.param tclk0={start > 0.5 ? tfast : tslow}
.param tclk1={start > 0.5 ? tslow : tfast}
.param n0={start > 0.5 ? 16 : 6}
.param n1={start > 0.5 ? 8 : 16}
.param tswitch={n0*tclk0 + (release > 0 ? ceil(release/tclk0)*tclk0 : 0)}
.param treset={tswitch + n1*tclk1}
.param tstop={treset + n1*tclk1}
.csparam tswitch={tswitch}
.csparam treset={treset}
.csparam period0={tclk0}
.csparam period1={tclk1}
.csparam supply={vdd}

* POWER-UP
vdd VDD 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})
vss VSS 0 0
vddclk VDDCLK 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})

* CLOCK
* Each train has the front end's ten 100 ps edge segments and its breakpoints for 2 ns after each
* edge. The old train stops after its last period, which ends low at tswitch, and the new one
* starts a quarter period later.
vclk0 CLKSRC c1 pulse(0 {vdd/10} {tclk0/4+0.0n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk1 c1 c2 pulse(0 {vdd/10} {tclk0/4+0.1n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk2 c2 c3 pulse(0 {vdd/10} {tclk0/4+0.2n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk3 c3 c4 pulse(0 {vdd/10} {tclk0/4+0.3n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk4 c4 c5 pulse(0 {vdd/10} {tclk0/4+0.4n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk5 c5 c6 pulse(0 {vdd/10} {tclk0/4+0.5n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk6 c6 c7 pulse(0 {vdd/10} {tclk0/4+0.6n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk7 c7 c8 pulse(0 {vdd/10} {tclk0/4+0.7n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk8 c8 c9 pulse(0 {vdd/10} {tclk0/4+0.8n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk9 c9 c10 pulse(0 {vdd/10} {tclk0/4+0.9n} 0.1n 0.1n {tclk0/2-0.1n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk10 c10 c11 pulse(0 0 {tclk0/4+1.0n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk11 c11 c12 pulse(0 0 {tclk0/4+1.2n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk12 c12 c13 pulse(0 0 {tclk0/4+1.4n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk13 c13 c14 pulse(0 0 {tclk0/4+1.6n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk14 c14 c15 pulse(0 0 {tclk0/4+1.8n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk15 c15 c16 pulse(0 0 {tclk0/4+2.0n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk16 c16 c17 pulse(0 0 {tclk0/4+2.2n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk17 c17 c18 pulse(0 0 {tclk0/4+2.4n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk18 c18 c19 pulse(0 0 {tclk0/4+2.6n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk19 c19 c20 pulse(0 0 {tclk0/4+2.8n} 0.2n 0.2n {tclk0/2-0.2n} {tclk0} {floor(tswitch/tclk0+0.5)})
vclk20 c20 c21 pulse(0 {vdd/10} {tswitch+tclk1/4+0.0n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk21 c21 c22 pulse(0 {vdd/10} {tswitch+tclk1/4+0.1n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk22 c22 c23 pulse(0 {vdd/10} {tswitch+tclk1/4+0.2n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk23 c23 c24 pulse(0 {vdd/10} {tswitch+tclk1/4+0.3n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk24 c24 c25 pulse(0 {vdd/10} {tswitch+tclk1/4+0.4n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk25 c25 c26 pulse(0 {vdd/10} {tswitch+tclk1/4+0.5n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk26 c26 c27 pulse(0 {vdd/10} {tswitch+tclk1/4+0.6n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk27 c27 c28 pulse(0 {vdd/10} {tswitch+tclk1/4+0.7n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk28 c28 c29 pulse(0 {vdd/10} {tswitch+tclk1/4+0.8n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk29 c29 c30 pulse(0 {vdd/10} {tswitch+tclk1/4+0.9n} 0.1n 0.1n {tclk1/2-0.1n} {tclk1} {2*n1+2})
vclk30 c30 c31 pulse(0 0 {tswitch+tclk1/4+1.0n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk31 c31 c32 pulse(0 0 {tswitch+tclk1/4+1.2n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk32 c32 c33 pulse(0 0 {tswitch+tclk1/4+1.4n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk33 c33 c34 pulse(0 0 {tswitch+tclk1/4+1.6n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk34 c34 c35 pulse(0 0 {tswitch+tclk1/4+1.8n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk35 c35 c36 pulse(0 0 {tswitch+tclk1/4+2.0n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk36 c36 c37 pulse(0 0 {tswitch+tclk1/4+2.2n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk37 c37 c38 pulse(0 0 {tswitch+tclk1/4+2.4n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk38 c38 c39 pulse(0 0 {tswitch+tclk1/4+2.6n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
vclk39 c39 0 pulse(0 0 {tswitch+tclk1/4+2.8n} 0.2n 0.2n {tclk1/2-0.2n} {tclk1} {2*n1+2})
xclkbuf CLK CLKSRC VDDCLK VSS sg13g2_buf_2

* MODE AND RESET
vfast FASTSRC 0 pwl(0 0 10n {0.05*start*vdd} 20n {0.10*start*vdd} 30n {0.15*start*vdd} 40n {0.20*start*vdd} 50n {0.25*start*vdd} 60n {0.30*start*vdd} 70n {0.35*start*vdd} 80n {0.40*start*vdd} 90n {0.45*start*vdd} 100n {0.50*start*vdd} 110n {0.55*start*vdd}
+ 120n {0.60*start*vdd} 130n {0.65*start*vdd} 140n {0.70*start*vdd} 150n {0.75*start*vdd} 160n {0.80*start*vdd} 170n {0.85*start*vdd} 180n {0.90*start*vdd} 190n {0.95*start*vdd} 200n {1.00*start*vdd} {tswitch} {start*vdd}
+ {tswitch+0.1n} {(start+(1-2*start)*0.1)*vdd} {tswitch+0.2n} {(start+(1-2*start)*0.2)*vdd} {tswitch+0.3n} {(start+(1-2*start)*0.3)*vdd} {tswitch+0.4n} {(start+(1-2*start)*0.4)*vdd} {tswitch+0.5n} {(start+(1-2*start)*0.5)*vdd} {tswitch+0.6n} {(start+(1-2*start)*0.6)*vdd} {tswitch+0.7n} {(start+(1-2*start)*0.7)*vdd} {tswitch+0.8n} {(start+(1-2*start)*0.8)*vdd} {tswitch+0.9n} {(start+(1-2*start)*0.9)*vdd} {tswitch+1.0n} {(start+(1-2*start)*1.0)*vdd})
rfast FASTSRC FAST 1k
vslow SLOW 0 0
* The reset and mode edges are cut into ten 100 ps segments like the clock edges.
vrst RST_N 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {0.1*vdd} {trelease+0.2n} {0.2*vdd} {trelease+0.3n} {0.3*vdd} {trelease+0.4n} {0.4*vdd} {trelease+0.5n} {0.5*vdd} {trelease+0.6n} {0.6*vdd} {trelease+0.7n} {0.7*vdd} {trelease+0.8n} {0.8*vdd} {trelease+0.9n} {0.9*vdd} {trelease+1.0n} {1.0*vdd}
+ {treset} {vdd} {treset+0.1n} {(1-0.1)*vdd} {treset+0.2n} {(1-0.2)*vdd} {treset+0.3n} {(1-0.3)*vdd} {treset+0.4n} {(1-0.4)*vdd} {treset+0.5n} {(1-0.5)*vdd} {treset+0.6n} {(1-0.6)*vdd} {treset+0.7n} {(1-0.7)*vdd} {treset+0.8n} {(1-0.8)*vdd} {treset+0.9n} {(1-0.9)*vdd} {treset+1.0n} {(1-1.0)*vdd}
+ {treset+2*tclk1} 0 {treset+2*tclk1+0.1n} {0.1*vdd} {treset+2*tclk1+0.2n} {0.2*vdd} {treset+2*tclk1+0.3n} {0.3*vdd} {treset+2*tclk1+0.4n} {0.4*vdd} {treset+2*tclk1+0.5n} {0.5*vdd} {treset+2*tclk1+0.6n} {0.6*vdd} {treset+2*tclk1+0.7n} {0.7*vdd} {treset+2*tclk1+0.8n} {0.8*vdd} {treset+2*tclk1+0.9n} {0.9*vdd} {treset+2*tclk1+1.0n} {1.0*vdd})

* SOURCE AND PIN
vsrc VSRC 0 {level}
rsrc VSRC INP 1k
cpin INP 0 2p

* BUFFER
.include $ROOT/spice/ormvel.spice
.include $ROOT/spice/ormvel_core.spice
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice
xdut INP OUT CLK FAST SLOW RST_N READY VDD VSS ormvel

* LOAD
rload OUT MID 10k
vmid MID 0 {vdd/2}
cload OUT 0 10p

.option method=gear reltol=1e-4 rshunt=1e12 trtol=50 klu
.tran 10n {tstop} 0 10n
.save v(VSRC) v(OUT) v(CLK) v(xdut.FASTS) v(READY) v(RST_N)

.control
* xtrtol as in the front end, since the bridges of ctrl's d_cosim view would drop trtol to 1
set xtrtol=50
run
wrdata mode_change.txt v(VSRC) v(OUT) v(CLK) v(xdut.FASTS) v(READY) v(RST_N)
.endc
.end
