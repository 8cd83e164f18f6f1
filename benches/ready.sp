* Ormvel READY after power-up and after a mode change
* The buffer powers up in fast mode with RST_N released as the supply reaches its full value, then
* changes to low-power mode and back, FAST and the clock switching together. With slow = 1, SLOW is
* high throughout, so the middle stretch runs in micro-power mode and fast mode must ignore SLOW.
* That stretch is then long enough for READY to rise in micro-power mode, and is judged too.
* The front end has one clock train, so the deck carries its own sources, cut into segments as there.
.param slow=0
.param tfast=500n tslow={slow > 0.5 ? 20u : 5u}
.param trelease=200n
.param nfirst=17 nslow={slow > 0.5 ? 10 : 4} nlast=11
.param tlow={nfirst*tfast}
.param thigh={tlow + nslow*tslow}
.param tstop={thigh + nlast*tfast}
.csparam tfast={tfast}
.csparam tslow={tslow}
.csparam trelease={trelease}
.csparam tlow={tlow}
.csparam thigh={thigh}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam micro={slow}

* SUPPLIES
vdd VDD 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})
vss VSS 0 0
vddclk VDDCLK 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})

* CLOCK
* Three trains in series, each with the front end's ten 100 ps edge segments and its breakpoints
* for 2 ns after each edge. Each train stops after its last period, which ends low at the switch,
* and the next one starts a quarter of its own period later.
vfa0 CLKSRC fa1 pulse(0 {vdd/10} {tfast/4+0.0n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa1 fa1 fa2 pulse(0 {vdd/10} {tfast/4+0.1n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa2 fa2 fa3 pulse(0 {vdd/10} {tfast/4+0.2n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa3 fa3 fa4 pulse(0 {vdd/10} {tfast/4+0.3n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa4 fa4 fa5 pulse(0 {vdd/10} {tfast/4+0.4n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa5 fa5 fa6 pulse(0 {vdd/10} {tfast/4+0.5n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa6 fa6 fa7 pulse(0 {vdd/10} {tfast/4+0.6n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa7 fa7 fa8 pulse(0 {vdd/10} {tfast/4+0.7n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa8 fa8 fa9 pulse(0 {vdd/10} {tfast/4+0.8n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa9 fa9 fa10 pulse(0 {vdd/10} {tfast/4+0.9n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nfirst})
vfa10 fa10 fa11 pulse(0 0 {tfast/4+1.0n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa11 fa11 fa12 pulse(0 0 {tfast/4+1.2n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa12 fa12 fa13 pulse(0 0 {tfast/4+1.4n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa13 fa13 fa14 pulse(0 0 {tfast/4+1.6n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa14 fa14 fa15 pulse(0 0 {tfast/4+1.8n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa15 fa15 fa16 pulse(0 0 {tfast/4+2.0n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa16 fa16 fa17 pulse(0 0 {tfast/4+2.2n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa17 fa17 fa18 pulse(0 0 {tfast/4+2.4n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa18 fa18 fa19 pulse(0 0 {tfast/4+2.6n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vfa19 fa19 la pulse(0 0 {tfast/4+2.8n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nfirst})
vsa0 la sa1 pulse(0 {vdd/10} {tlow+tslow/4+0.0n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa1 sa1 sa2 pulse(0 {vdd/10} {tlow+tslow/4+0.1n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa2 sa2 sa3 pulse(0 {vdd/10} {tlow+tslow/4+0.2n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa3 sa3 sa4 pulse(0 {vdd/10} {tlow+tslow/4+0.3n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa4 sa4 sa5 pulse(0 {vdd/10} {tlow+tslow/4+0.4n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa5 sa5 sa6 pulse(0 {vdd/10} {tlow+tslow/4+0.5n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa6 sa6 sa7 pulse(0 {vdd/10} {tlow+tslow/4+0.6n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa7 sa7 sa8 pulse(0 {vdd/10} {tlow+tslow/4+0.7n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa8 sa8 sa9 pulse(0 {vdd/10} {tlow+tslow/4+0.8n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa9 sa9 sa10 pulse(0 {vdd/10} {tlow+tslow/4+0.9n} 0.1n 0.1n {tslow/2-0.1n} {tslow} {nslow})
vsa10 sa10 sa11 pulse(0 0 {tlow+tslow/4+1.0n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa11 sa11 sa12 pulse(0 0 {tlow+tslow/4+1.2n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa12 sa12 sa13 pulse(0 0 {tlow+tslow/4+1.4n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa13 sa13 sa14 pulse(0 0 {tlow+tslow/4+1.6n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa14 sa14 sa15 pulse(0 0 {tlow+tslow/4+1.8n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa15 sa15 sa16 pulse(0 0 {tlow+tslow/4+2.0n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa16 sa16 sa17 pulse(0 0 {tlow+tslow/4+2.2n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa17 sa17 sa18 pulse(0 0 {tlow+tslow/4+2.4n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa18 sa18 sa19 pulse(0 0 {tlow+tslow/4+2.6n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vsa19 sa19 lb pulse(0 0 {tlow+tslow/4+2.8n} 0.2n 0.2n {tslow/2-0.2n} {tslow} {nslow})
vfb0 lb fb1 pulse(0 {vdd/10} {thigh+tfast/4+0.0n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb1 fb1 fb2 pulse(0 {vdd/10} {thigh+tfast/4+0.1n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb2 fb2 fb3 pulse(0 {vdd/10} {thigh+tfast/4+0.2n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb3 fb3 fb4 pulse(0 {vdd/10} {thigh+tfast/4+0.3n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb4 fb4 fb5 pulse(0 {vdd/10} {thigh+tfast/4+0.4n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb5 fb5 fb6 pulse(0 {vdd/10} {thigh+tfast/4+0.5n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb6 fb6 fb7 pulse(0 {vdd/10} {thigh+tfast/4+0.6n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb7 fb7 fb8 pulse(0 {vdd/10} {thigh+tfast/4+0.7n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb8 fb8 fb9 pulse(0 {vdd/10} {thigh+tfast/4+0.8n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb9 fb9 fb10 pulse(0 {vdd/10} {thigh+tfast/4+0.9n} 0.1n 0.1n {tfast/2-0.1n} {tfast} {nlast+1})
vfb10 fb10 fb11 pulse(0 0 {thigh+tfast/4+1.0n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb11 fb11 fb12 pulse(0 0 {thigh+tfast/4+1.2n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb12 fb12 fb13 pulse(0 0 {thigh+tfast/4+1.4n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb13 fb13 fb14 pulse(0 0 {thigh+tfast/4+1.6n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb14 fb14 fb15 pulse(0 0 {thigh+tfast/4+1.8n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb15 fb15 fb16 pulse(0 0 {thigh+tfast/4+2.0n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb16 fb16 fb17 pulse(0 0 {thigh+tfast/4+2.2n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb17 fb17 fb18 pulse(0 0 {thigh+tfast/4+2.4n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb18 fb18 fb19 pulse(0 0 {thigh+tfast/4+2.6n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
vfb19 fb19 0 pulse(0 0 {thigh+tfast/4+2.8n} 0.2n 0.2n {tfast/2-0.2n} {tfast} {nlast+1})
xclkbuf CLK CLKSRC VDDCLK VSS sg13g2_buf_2

* MODE AND RESET
vfast FASTSRC 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd}
+ {tlow} {vdd} {tlow+0.1n} {(1-0.1)*vdd} {tlow+0.2n} {(1-0.2)*vdd} {tlow+0.3n} {(1-0.3)*vdd} {tlow+0.4n} {(1-0.4)*vdd} {tlow+0.5n} {(1-0.5)*vdd} {tlow+0.6n} {(1-0.6)*vdd} {tlow+0.7n} {(1-0.7)*vdd} {tlow+0.8n} {(1-0.8)*vdd} {tlow+0.9n} {(1-0.9)*vdd} {tlow+1.0n} 0
+ {thigh} 0 {thigh+0.1n} {0.1*vdd} {thigh+0.2n} {0.2*vdd} {thigh+0.3n} {0.3*vdd} {thigh+0.4n} {0.4*vdd} {thigh+0.5n} {0.5*vdd} {thigh+0.6n} {0.6*vdd} {thigh+0.7n} {0.7*vdd} {thigh+0.8n} {0.8*vdd} {thigh+0.9n} {0.9*vdd} {thigh+1.0n} {vdd})
rfast FASTSRC FAST 1k
vslow SLOWSRC 0 pwl(0 0 200n {slow*vdd})
rslow SLOWSRC SLOW 1k
vrst RST_N 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {0.1*vdd} {trelease+0.2n} {0.2*vdd} {trelease+0.3n} {0.3*vdd} {trelease+0.4n} {0.4*vdd} {trelease+0.5n} {0.5*vdd} {trelease+0.6n} {0.6*vdd} {trelease+0.7n} {0.7*vdd} {trelease+0.8n} {0.8*vdd} {trelease+0.9n} {0.9*vdd} {trelease+1.0n} {vdd})

* SOURCE AND PIN
vsrc VSRC 0 {vdd/2}
rsrc VSRC INP 1k
cpin INP 0 2p

* BUFFER
.include $ROOT/spice/ormvel.spice
.include $ROOT/spice/ormvel_core.spice
* LOGIC IN ICARUS
.include $ROOT/build/ctrl/ormvel_ctrl_cosim.spice
xdut INP OUT CLK FAST SLOW RST_N READY VDD VSS ormvel

* LOAD
rload OUT MID 10k
vmid MID 0 {vdd/2}
cload OUT 0 10p

* OPTIONS
* The front end's, with a 20 ns step limit for both modes, which moves err_mv by under 0.01 mV
* against 10 ns (ctrl note).
.option method=gear reltol=1e-4 rshunt=1e12 trtol=50 klu
.tran 20n {tstop} 0 20n
.save v(OUT) v(READY) v(xdut.FASTS) v(xdut.BIAS_GOOD)

.control
* xtrtol as in the front end, since the bridges of ctrl's d_cosim view would drop trtol to 1
set xtrtol=50
run
let band = 2m
let out = v(OUT)
let ready = v(READY) gt supply/2
let fasts = v(xdut.FASTS) gt supply/2
let late = 1 + tstop

* MODE EDGES
* FASTS changes two rising edges after FAST, and the mode changes with it.
let fasts_fall = vecmin(time + late*(1 - (time gt tlow)*(1 - fasts)))
let fasts_rise = vecmin(time + late*(1 - (time gt thigh)*fasts))
if fasts_fall ge tstop
  echo "error: FASTS did not fall after the change to low-power mode"
  quit 1
end
if fasts_rise ge tstop
  echo "error: FASTS did not rise after the change to fast mode"
  quit 1
end

* SETTLED VALUES
* Each is OUT's mean over the last two periods before the next change, and over the last period in
* low-power mode, where two would start before OUT has settled at ss_cold. The peaks below are taken
* on the simulator's own time points, so a short move between them is not lost.
let t1 = tlow - 2*tfast
meas tran final_first avg v(OUT) from=$&t1 to=$&tlow
let t1 = thigh - tslow
meas tran final_slow avg v(OUT) from=$&t1 to=$&thigh
let t1 = tstop - 2*tfast
meas tran final_last avg v(OUT) from=$&t1 to=$&tstop

* POWER-UP
* OUT must have settled before the final window, or the settled value means nothing.
let error = abs(out - final_first)
let first = time lt fasts_fall
let high = ready*first
if vecmax(high) lt 0.5
  echo "error: READY did not rise after power-up"
  quit 1
end
let outside = vecmax(time*(error gt band)*(time lt tlow))
if outside ge tlow - 2*tfast
  echo "error: OUT did not settle after power-up"
  quit 1
end
let powerup_err_mv = 1e3*vecmax(error*high)
let powerup_settle_us = (outside - trelease)/1u
let powerup_ready_us = (vecmin(time + late*(1 - high)) - trelease)/1u
let powerup_margin_periods = (powerup_ready_us - powerup_settle_us)*1u/tfast

* CHANGE TO LOW-POWER OR MICRO-POWER MODE
* In low-power mode READY is low from the FASTS edge on, so this change gives only the datasheet's
* figures. In micro-power mode READY rises before the change back and is judged like the others.
let error = abs(out - final_slow)
let slow = (time ge fasts_fall)*(time lt thigh)
let outside = vecmax(time*(error gt band)*slow)
if outside ge thigh - tslow
  echo "error: OUT did not settle in low-power or micro-power mode"
  quit 1
end
let slow_settle_us = (outside - fasts_fall)/1u
let slow_excursion_mv = 1e3*vecmax(error*slow)
let high = ready*slow
let slow_err_mv = 1e3*vecmax(error*high)
let slow_margin_periods = 1e3
if micro > 0.5
  if vecmax(high) lt 0.5
    echo "error: READY did not rise in micro-power mode"
    quit 1
  end
  let slow_ready_us = (vecmin(time + late*(1 - high)) - fasts_fall)/1u
  let slow_margin_periods = (slow_ready_us - slow_settle_us)*1u/tslow
  print slow_err_mv slow_ready_us slow_margin_periods
end

* CHANGE TO FAST MODE
let error = abs(out - final_last)
let last = time ge fasts_rise
let high = ready*last
if vecmax(high) lt 0.5
  echo "error: READY did not rise after the change to fast mode"
  quit 1
end
let outside = vecmax(time*(error gt band)*last)
if outside ge tstop - 2*tfast
  echo "error: OUT did not settle after the change to fast mode"
  quit 1
end
let change_err_mv = 1e3*vecmax(error*high)
let change_settle_us = (outside - fasts_rise)/1u
let change_excursion_mv = 1e3*vecmax(error*last)
let change_ready_us = (vecmin(time + late*(1 - high)) - fasts_rise)/1u
let change_margin_periods = (change_ready_us - change_settle_us)*1u/tfast

* FIGURES
* margin_periods is how long READY waited after OUT had settled, the worse of the two cases.
let err_mv = max(max(powerup_err_mv, change_err_mv), slow_err_mv)
let margin_periods = min(min(powerup_margin_periods, change_margin_periods), slow_margin_periods)
print err_mv margin_periods
print powerup_err_mv powerup_settle_us powerup_ready_us powerup_margin_periods
print change_err_mv change_settle_us change_excursion_mv change_ready_us change_margin_periods
print slow_settle_us slow_excursion_mv
.endc
.end
