* POWER-UP, CLOCK, MODE AND RESET
* The supplies rise from 0 V in 200 ns, so the first solution is the trivial one: at full supply it
* failed at random, because the attenuators' X nodes have no DC path. The ramps are cut into 10 ns
* segments for the same reason as the clock edges below. The clock buffer has its own supply so that
* supply.idd_ua counts the buffer's input load only.
* The sign-off writes its own .param lines after the deck, so slow stays 0 for every row that does
* not set it, and fast mode ignores it as ctrl does.
.param slow=0
.param micro={fast > 0.5 ? 0 : slow}
.param tclk={fast > 0.5 ? 500n : (micro > 0.5 ? 20u : 5u)}
* A step limit of a fiftieth of a fast period and a hundredth of a low-power one; finer costs more
* and coarser saves nothing (benches note). Micro-power mode takes a two-hundredth: at a hundredth a
* settle run at ss_cold stopped with "timestep too small" on INP where the hold ends, and at 100 ns
* the same run took as long.
.param tmax={fast > 0.5 ? 10n : (micro > 0.5 ? 100n : 50n)}
.csparam period={tclk}
.csparam modefast={fast}
.csparam modemicro={micro}
.csparam supply={vdd}

* WARM-UP
* OUT sits at the upper rail after power-up until the bias has started, FASTS has risen and the first
* stage has slewed Cc, so measures start after warm periods (benches note, warm-up). warm_tt serves
* the decks judged at tt alone; the ripple deck waits longer, since OUT settles later at 0.1 V.
.param warm={fast > 0.5 ? 12 : 4}
.param warm_tt={fast > 0.5 ? 10 : 4}
.csparam warm={warm}
.csparam after_reset={3*tclk}
.csparam warm_tt={warm_tt}
vdd VDD 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})
vss VSS 0 0
vddclk VDDCLK 0 pwl(0 0 10n {0.05*vdd} 20n {0.10*vdd} 30n {0.15*vdd} 40n {0.20*vdd} 50n {0.25*vdd} 60n {0.30*vdd} 70n {0.35*vdd} 80n {0.40*vdd} 90n {0.45*vdd} 100n {0.50*vdd} 110n {0.55*vdd} 120n {0.60*vdd} 130n {0.65*vdd} 140n {0.70*vdd} 150n {0.75*vdd} 160n {0.80*vdd} 170n {0.85*vdd} 180n {0.90*vdd} 190n {0.95*vdd} 200n {vdd})
* The clock edges are ten 100 ps segments, one pulse source each in series, rather than one
* pulse. Each segment corner is a breakpoint, so the step stays small through the edge. With one
* pulse, the step grew into the middle of an edge and, when a flip-flop toggled, Newton failed
* there and never recovered ("timestep too small", about once in a few thousand edges). A
* repeated PWL stopped two runs one rounding step before a period boundary, where its last point
* and the next period's first point fall together.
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
* Ten more sources of zero amplitude add a breakpoint every 200 ps for 2 ns after each edge, while
* the clock buffer and the flip-flops switch. Without them, at trtol=100, the settle deck at ff_hot
* in fast mode stopped with "timestep too small" on CLK 1.6 ns after a falling edge of the source.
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
xclkbuf CLK CLKSRC VDDCLK VSS sg13g2_buf_2
vfast FASTSRC 0 pwl(0 0 10n {0.05*fast*vdd} 20n {0.10*fast*vdd} 30n {0.15*fast*vdd} 40n {0.20*fast*vdd} 50n {0.25*fast*vdd} 60n {0.30*fast*vdd} 70n {0.35*fast*vdd} 80n {0.40*fast*vdd} 90n {0.45*fast*vdd} 100n {0.50*fast*vdd} 110n {0.55*fast*vdd} 120n {0.60*fast*vdd} 130n {0.65*fast*vdd} 140n {0.70*fast*vdd} 150n {0.75*fast*vdd} 160n {0.80*fast*vdd} 170n {0.85*fast*vdd} 180n {0.90*fast*vdd} 190n {0.95*fast*vdd} 200n {fast*vdd})
rfast FASTSRC FAST 1k
vslow SLOWSRC 0 pwl(0 0 200n 0 400n {slow*vdd})
rslow SLOWSRC SLOW 1k
* RST_N rises in ten 100 ps segments like the clock: with one 1 ns edge a scratch offset run at
* ff_hot stopped with "timestep too small" at the release.
vrst RST_N 0 pwl(0 0 {2*tclk} 0 {2*tclk+0.1n} {0.1*vdd} {2*tclk+0.2n} {0.2*vdd} {2*tclk+0.3n} {0.3*vdd} {2*tclk+0.4n} {0.4*vdd} {2*tclk+0.5n} {0.5*vdd} {2*tclk+0.6n} {0.6*vdd} {2*tclk+0.7n} {0.7*vdd} {2*tclk+0.8n} {0.8*vdd} {2*tclk+0.9n} {0.9*vdd} {2*tclk+1n} {1*vdd})

* SOURCE AND PIN
* The source resistance is a parameter for the distortion study of the thd deck (amplifier note);
* rsource=1e-3 stands for an ideal source at the pin.
.param rsource=1k
rsrc VSRC INP {rsource}
* The pin capacitance is a parameter for the sweep of the source time constant (README).
.param csource=2p
cpin INP 0 {csource}

* LOAD
* The load resistor is a parameter for the distortion study of the thd deck (amplifier note); a
* very large value (1e15) stands for no resistive load.
.param rl=10k
rload OUT MID {rl}
vmid MID 0 {vdd/2}
cload OUT 0 10p

* OPTIONS
* reltol is 1e-4 unless a deck's pair shows its figure unmoved at 1e-3. The 1 Tohm node shunt droops
* a held 1.5 pF node by about 3 uV in a low-power period. trtol=50 lets the step grow between edges
* with Newton's tolerance kept; 70 stopped a crossing run. KLU is faster here and has no noise
* analysis, so it is set in the decks and not in the configuration (benches note).
.option method=gear reltol=1e-4 rshunt=1e12 trtol=50 klu

* ngspice drops trtol to 1 once any XSPICE device is in the circuit, as the bridges of ctrl's
* d_cosim view are. xtrtol keeps it at the option's value; a deck that changes trtol sets both.
.control
set xtrtol=50
.endc
