* POWER-UP, CLOCK, MODE AND RESET
* The supplies rise from 0 V in 200 ns, so the first solution is the trivial one. Solving the first
* point at full supply failed at random in gmin and source stepping, because the attenuators'
* X nodes have no DC path. The clock buffer has its own supply so that supply.idd_ua counts the
* buffer's input load only.
.param tclk={fast > 0.5 ? 500n : 5u}
.param tmax={fast > 0.5 ? 5n : 20n}
.csparam period={tclk}
.csparam supply={vdd}
vdd VDD 0 pwl(0 0 200n {vdd})
vss VSS 0 0
vddclk VDDCLK 0 pwl(0 0 200n {vdd})
vclk CLKSRC 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
xclkbuf CLK CLKSRC VDDCLK VSS sg13g2_buf_2
vfast FASTSRC 0 pwl(0 0 200n {fast*vdd})
rfast FASTSRC FAST 1k
vrst RST_N 0 pwl(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})

* SOURCE AND PIN
rsrc VSRC INP 1k
cpin INP 0 2p

* BUFFER
.include $ROOT/spice/ormvel.spice
.include $ROOT/spice/ormvel_core.spice
.include $ROOT/build/ctrl/ormvel_ctrl.spice
xdut INP OUT CLK FAST RST_N READY VDD VSS ormvel

* LOAD
rload OUT MID 10k
vmid MID 0 {vdd/2}
cload OUT 0 10p

* The kit's default reltol stopped runs at random clock edges with "timestep too small"; 2e-4 with
* more Newton iterations a point ran clean and faster than 1e-4. Runs still stopped the same way at
* random, often during power-up, until every node got a 1 Tohm shunt (rshunt). That is 1 pA at 1 V,
* which droops a held 1.5 pF node by about 3 uV in a low-power period.
.option method=gear reltol=2e-4 itl4=100 rshunt=1e12
