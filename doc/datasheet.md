# Ormvel rail-to-rail buffer

Ormvel is a unity-gain buffer for the input of a SAR ADC on IHP SG13G2, built from `sg13_lv` MOS
devices, `rppd` resistors and `cap_cmim` capacitors. It follows its input from 0.1 V to VDD - 0.1 V
on a 1.08 V to 1.32 V supply over 0 C to 70 C, and drives 10 kohm to mid-supply in parallel with
10 pF. A switched-capacitor attenuator at each amplifier input divides by three and shifts the
signal toward VDD, so an NMOS input pair sees inputs down to ground. FAST selects fast mode (2 MHz
clock, multiplexed PPG channels) or low-power mode (200 kHz clock, ECG).

Every figure below names where it comes from (the extracted core, a schematic block, the model, the
RTL or ctrl's flow) and the run that made it. RUN_SENTENCE

## Block diagram

```
  INP ──► SCBA + (IN = INP, PRE = INP) ── G+ ──┐
                                               ├──► input ── Z1 ──► gain ── K ──► output ──┬──► OUT
  OUT ──► SCBA − (IN = OUT, PRE = INP) ── G− ──┘    folded         CS with        class AB  │
   ▲                                                mirror         Rc and Cc      floating  │
   └────────────────────────────────────────────────────────────────────────────────────────┘
  CLK ───► ctrl ── D ───► phase driver ── r, p, a, g of paths P and Q ──► both SCBAs
  RST_N ─► ctrl ── READY
  FAST ──► ctrl ── FASTS ──► bias (beta multiplier, start-up, 4:1 select) ── VBN, VBP, VCP ──► stages
```

## Pins

| pin | direction | function |
|---|---|---|
| INP | in | signal, 0 V to VDD |
| OUT | out | buffered signal |
| CLK | in | 2 MHz in fast mode, 200 kHz in low-power mode |
| FAST | in | 1 for fast mode, 0 for low-power mode, asynchronous to CLK |
| RST_N | in | logic reset, low active |
| READY | out | high once OUT has settled after reset or a mode change |
| VDD, VSS | supply | 1.08 V to 1.32 V |

## Operating conditions

| item | value |
|---|---|
| supply | 1.08 V to 1.32 V |
| temperature | 0 C to 70 C |
| input range | 0.1 V to VDD - 0.1 V for the rows; at 0 V and at VDD, OUT stops at the rail gap (swing bench) |
| load | 10 kohm to VDD/2 in parallel with 10 pF |
| source | 1 kohm with 2 pF at the pin as specified; the rows hold up to a source time constant of 500 ns (see Input current) |
| clock | 2 MHz (fast) or 200 kHz (low-power), 1 ns edges, changed together with FAST |
| reset | RST_N low until 12 us after VDD is up, and released from a flip-flop on CLK within 100 ns after a rising edge |

## Electrical characteristics

ELECTRICAL_TABLE

Notes on the table:

- min and max are taken over the three corners of the sign-off: tt (1.2 V, 27 C), ss_cold (slow
  MOS, 1.08 V, 0 C, worst-case passives) and ff_hot (fast MOS, 1.32 V, 70 C, best-case passives).
  offset_sigma, ripple and the supply currents are judged at tt only, and ripple is the range over
  its 30 mismatch samples.
- thd and noise are stretch rows. THD_SENTENCE The noise is a `.noise` estimate with the phases
  held, referred to VSRC over 0.5 Hz to 10 kHz; the attenuators' sampled kT/C noise is not in it
  and is estimated at 12.9 uV (fast) and 40.7 uV (low-power) beside it.
- model_settle compares the model's fast-mode settling time with the transistors' on settle's
  0.1 V to 0.3 V step pair, in Verilator and Icarus, at each corner (see Model).
- logic_bench, logic_reset and the three flow rows come from ctrl alone and stand at one corner:
  the flow's slack rows carry its own slow and fast corners with a 5% derate.

## Input current

Each pre-charge draws charge through INP, so the source sees a mean current out of the pin that
falls with VIN, and a kick of a few hundred millivolts at the pin that must die away within the
hold around the pre-charge.

INPUT_TABLE

`make source-sweep` (follow at ff_hot in fast mode, 1 kohm source, growing pin capacitance, commit
1254384) gave a follower error of 2.13, 1.99, 3.28, 13.5 and 62.9 mV for source time constants of
2, 20, 200, 500 and 1000 ns. The rows hold up to 500 ns.

## Mode change and READY

READY is low in reset and from each change of FASTS, and rises at the seventh rising CLK edge after
RST_N rises or FASTS changes. FASTS follows FAST after two rising edges. Reset clears FASTS, so a
reset pulse in fast mode passes through low-power mode, and READY rises seven periods after FASTS
returns. Times from `make mode-change` (whole buffer, core extracted, VSRC at VDD/2, scratch runs on
the working tree before commit 732539d), in periods of the new clock from the edge at which FASTS
changes to the point after which OUT stays within 2 mV:

| corner | low-power to fast | fast to low-power | reset pulse in fast mode, from RST_N | largest OUT excursion, to fast / to low-power |
|---|---|---|---|---|
| tt | 2.63 | 0.60 | 3.88 | 211 / 87 mV |
| ss_cold | 3.49 | 0.91 | 4.69 | 134 / 85 mV |
| ff_hot | 2.33 | 0.46 | 3.58 | 275 / 112 mV |

A mode change moves OUT by up to 275 mV, enough to corrupt any conversion of that time and to upset
a reference that Ormvel buffers. The converter must not sample while READY is low. With RST_N
released 12 us after VDD at ss_cold, OUT was within 2 mV 4.75 periods after the release and READY
rose after nine.

## Clock requirements

| item | value |
|---|---|
| frequency | 2 MHz in fast mode, 200 kHz in low-power mode |
| duty cycle | 50%; the hold of the active path around each pre-charge starts at the falling edge |
| edges | 1 ns as simulated, through a kit buffer |
| timing of ctrl | met at 2 MHz at the slow and fast corners with a 5% derate (SLACK_SENTENCE) |
| hold around each pre-charge | 28.8 ns at least (ff_hot, fast mode), 25 ns required (phase_hold row) |

## Model

`model/ormvel_model.sv` is the buffer in real numbers for Verilator and Icarus, with its
parameters fitted by `model/fit.py` from block runs at each corner (the model note). Its fast-mode
parameters and settling times at each corner:

MODEL_TABLE

Note that at ff_hot the model's up step settles much faster than the transistors' (the model note
gives the likely cause), and the row is met there on the pair's slower step.

## Layout

The core (both attenuators and the three amplifier stages) is one drawn cell, 995 um by 189 um
(0.188 mm2), with zero DRC errors in the kit's deck and an LVS match (signoff/core.toml,
CORE_RUN). The bias and the phase driver are schematics and not drawn yet. ctrl has been placed and
routed by the stock flow in a 95 um by 95 um block, but that block is not placed beside the core.

![Core layout](core_layout.png)

## Curves

All from RUN_NAME.

![Tracking error against input](ramp_error.png)

![Settling step, transistors and model](settling.png)

![Loop gain and phase](loop_gain.png)

![Input-referred noise density](noise_density.png)

## Not covered yet

- The bias and the phase driver are not drawn, and no layout holds the whole buffer.
- The mode-change excursion (up to 275 mV) is not reduced; READY covers it.
- Noise is a `.noise` estimate with the phases held; ngspice has no periodic noise analysis.
- PSRR, and the buffer's behaviour outside 0 C to 70 C and 1.08 V to 1.32 V, are not simulated.
- The model has one pole and no doublet, so it misses the transistors' slow settling tail on the up
  step at ff_hot.
