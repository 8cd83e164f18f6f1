# Amplifier

The amplifier is three stages between the attenuators and OUT. Both attenuators put the pair's
gates between 2VDD/3 + 33 mV and VDD - 33 mV, so a plain NMOS pair serves the whole input range.

## Stages

| block | device | size | reason |
|---|---|---|---|
| input | tail | 2u/2u, one bias unit | 1 uA fast, 0.25 uA low-power |
| input | pair | 8u/8u | weak inversion; W/L of 1 gives the drains headroom with G near VDD; 64 um2 for matching |
| input | fold sources | 8u/4u, one unit each | half for the pair, half for the fold; 32 um2 for matching |
| input | cascodes | 4u/0.5u | fold pole far above the crossover |
| input | NMOS mirror | 1.5u/6u | the gain device's current density, so Z1 rests where the mirror's diode does |
| gain | common source | 5u/1u | 20 times the mirror's W/L at 20 times its current |
| gain | load | ten 4u/2u units | 10 uA fast, 2.5 uA low-power |
| gain | Cc, Rc | 2.5 pF, 53 kohm | crossover 1 to 2.6 MHz in fast mode; zero at 1.2 MHz, under the 1.6 MHz load pole |
| output | PMOS, NMOS | 96u/0.2u, 32u/0.2u, 8 fingers | about 30 uA each at rest, 60 uA at 0.1 V from a rail |
| output | replica | 16u/0.2u, 5.3u/0.2u | one sixth of the output devices |
| output | R1, R2, replica | 47 + 156 kohm each side | 156 kohm segments bypassed in fast mode |
| output | bypass caps | 1 pF each | gates follow K with the 200 kohm of low-power mode |

The output stage's quiescent current follows the replica. The replica carries
(VDD - Vsg - Vgs)/R, and because R1 + R2 equals the replica resistor and the floating biases copy the
replica current, the output devices settle at six times it. In low-power mode every resistor grows
about four times and the output devices idle near 10 uA.

## Loop

`signoff sim signoff/ormvel.toml loop` (schematic, attenuators held with P driving) gave:

| corner | mode | worst margin (deg) | crossover (MHz) | loop gain at 10 Hz (dB) |
|---|---|---|---|---|
| tt | fast | 71.2 | 1.35 to 2.41 | 63 to 71 |
| tt | low-power | 70.4 | 0.37 to 0.65 | 62 to 71 |
| ss_cold | fast | 71.4 | 1.23 to 1.91 | 67 to 74 |
| ss_cold | low-power | 72.8 | 0.22 to 0.46 | 62 to 71 |
| ff_hot | fast | 77.9 | 2.04 to 2.98 | 63 to 68 |
| ff_hot | low-power | 68.3 | 0.43 to 0.85 | 59 to 70 |

The tt fast-mode row was run before the bypass capacitors grew to 1 pF. Each range covers OUT at
0.1 V, VDD/2 and VDD - 0.1 V.

## Failures met

**Z1 collapsed near the bottom rail.** With a 20u/1u gain device, ff_hot in low-power mode at
OUT = 0.1 V put Z1 at 65 mV. The output then sinks the whole load, K rises, the PMOS floating bias
runs out of headroom and the gain device is left with less current than its load, so its Vgs falls
and the mirror under Z1 enters triode. The loop gain fell to 39 dB and the error reached 4 mV. A
5u/1u gain device keeps Z1 above 0.2 V (scratch run with an ideal attenuator).

**Systematic offset from the mirror.** The narrower gain device then rested 45 mV above the
mirror's diode and the output was 4.5 mV low over the whole range. The mirror went to 1u/4u, the
gain device's current density, and the error fell to about 1 mV.

**Pair without drain headroom.** With the bias block's first VCP the fold nodes sat at 0.85 V at tt,
and with its gates at VDD - 33 mV the 10u/1u pair had no drain-source voltage left. OUT fell
100 mV short at VDD - 0.1 V in low-power mode. A sweep of VCP showed that the 10u/1u pair still
lost 6 mV at ff_hot in low-power mode with the best VCP. We moved the pair to 4u/4u, which needs
about 80 mV more Vgs, so its sources sit lower, and made VCP follow the mode (bias note). The error
at both ends of the range is now 2.4 mV or less at every corner in both modes (scratch sweep with an
ideal attenuator and the real bias).

**Low-power margin lost at the floating biases.** The first bypass capacitors were 150 fF. In
low-power mode each floating resistor is about 200 kohm, and with the output PMOS gate's load this
made a pole near 2 MHz and a zero near 5 MHz. The margin at tt fell to 60 degrees at
OUT = VDD - 0.1 V, where the PMOS carries the load and the crossover is highest. With 1 pF the loop
bench reads 70.4 degrees there.

**Operating point with floating nodes.** The low-power ramp failed at its first operating point
(VSRC at 0 V), with gmin and source stepping both failing, because the X nodes of the attenuators
have no DC path. A 1 Tohm shunt on every node did not cure it. The transient benches now power up:
the supplies and the FAST pin rise from 0 V in 200 ns, the first solution is the trivial one, and
the start-up circuit brings the bias up well inside the eight periods that no figure looks at.

## Offset

The amplifier's offset reaches OUT three times over, since the feedback factor is 1/3. We split
it by device with a scratch run of the loop bench's operating point at tt (attenuators held, VSRC
at VDD/2): a 1 mV source in series with each gate of the input stage gave dOUT/dVth, and the kit's
Vth mismatch coefficient (3.9 mV um for NMOS and 2.2 mV um for PMOS, over the square root of W L)
gave each device's sigma. The figures are sigma at OUT for each pair of devices, in fast mode; the
low-power column differs by under 0.3 mV.

| devices | before | after |
|---|---|---|
| pair | 4u/4u, 4.13 mV | 8u/8u, 2.07 mV |
| fold sources | 4u/2u, 3.68 mV | 8u/4u, 1.80 mV |
| NMOS mirror | 1u/4u, 3.99 mV | 1.5u/6u, 2.57 mV |
| cascodes and tail | 0.28 mV | 0.21 mV |
| input stage in all | 6.84 mV | 3.80 mV |

The fold sources weigh more than the pair (dOUT/dVth of 3.3 against 3.0), because they carry twice
the pair's current in moderate inversion. The mirror did not grow four times like the others: its
gate capacitance sets the pole at M, and 2u/8u cost up to 5 degrees of margin at ff_hot. The larger
pair and mirror cost about 6 degrees in all, which Cc of 2.5 pF (from 2 pF) bought back at the
three corners. Beta
mismatch, the attenuators' capacitor ratios and switch charge are not in this split. The 30-sample
row at tt is the figure that counts, and its result is in the README.

## Noise

A scratch `.noise` run of the noise bench at tt and ff_hot in fast mode listed the largest sources
at OUT (input-referred is the same, since the gain is one):

| source | 10 Hz, tt | 1 kHz, tt | 10 Hz, ff_hot |
|---|---|---|---|
| fold sources, each | 4.5 uV/rtHz | 0.47 uV/rtHz | 4.8 uV/rtHz |
| NMOS mirror, each | 2.3 uV/rtHz | 0.24 uV/rtHz | 2.3 uV/rtHz |
| pair, each | 1.8 uV/rtHz | 0.20 uV/rtHz | 1.9 uV/rtHz |
| total | 7.7 uV/rtHz | 0.84 uV/rtHz | 8.2 uV/rtHz |

Flicker noise of the fold sources leads, so their larger area for matching also lowered the noise
row from 158 uV to about 85 uV. The rppd resistors appear as sources with under 0.3 nV/rtHz each.

## Clock-edge excursions

**G lifted while it floats.** At every rising CLK edge the outgoing path's g switch (PMOS 1u/0.3u)
opened and left its channel charge and gate feedthrough on G, which held only the pair's gates for
the 4.5 ns until the incoming path's g closed. G rose by 48 mV at ff_hot and 41 mV at tt, above the
supply near the top of the range, and the pair left saturation. We cut the switch to 0.3u/0.13u
(the path's X is 4.5 pF, so its on-resistance does not matter) and the pair's gates grew with the
offset work. Scratch runs with VSRC held at VDD - 0.1 V, on the schematic:

| corner | G step, before | after | OUT over four periods, before | after |
|---|---|---|---|---|
| tt | 40.6 mV | 3.2 mV | 2.15 mV p-p | 0.72 mV p-p |
| ff_hot | 47.8 mV | 3.5 mV | 4.19 mV p-p | 0.85 mV p-p |

**VBN kicked at the falling edge.** With the rising edge clean, the falling edge still moved OUT
by about 2 mV at ff_hot, with G+ and G- equal. VBN rose by 1.9 mV for 60 ns. The phase driver's hold
sink has its gate on VBN, and its drain jumps when the ramp switch closes, so Cgd kicked VBN. Through
the tail, the fold sources (VBP follows VBN) and the delay of the mirror, a common-mode bias step
became a differential one at Z1. The sink's gate now sits behind a long NMOS channel of about
0.5 Mohm and 1 pF in `ormvel_phase`, and OUT moved by +0.37 and -0.33 mV about its mean at ff_hot
(scratch run, VSRC at VDD/2 + 0.1 V, schematic).

**Wiring of the drawn core.** The first extraction put the edge excursions back at about 6 mV (settle
at tt, `edge_mv` 5.9 mV, `ts_us` 3.9 us). The A wires of P and Q coupled 21 fF, so the idle path's
pre-charge moved the active path's A while it floated in the hold, and INP beside FB coupled 92 fF
straight onto OUT. Shields in the layout took `edge_mv` to 1.1 mV at tt and 1.3 mV at ff_hot, and
`ts_us` to 0.77 and 0.73 us (scratch settle runs in fast mode on commit bda2022, Cc 2.5 pF). The
layout note has the couplings before and after.

**Phase spines across Z1, and beside IN and PRE.** What remained (`edge_mv` 1.33 mV at tt after
Rc went to 53 kohm) came from two more couplings, which the layout note traces. Z1 crossed the
attenuator's phase spines, and the r and g lines have no complement there, so each edge put
about 0.1 fF x 1.2 V onto Z1, which for a few nanoseconds holds only its own 0.15 pF because Rc
stands between Cc and K. And the spines of IN (FB in the minus attenuator) and PRE (INP) ran
beside the PP, AQB, PQB and RPB spines, 4 to 6 fF each. Z1 now runs under a VSS cover across the
attenuator and VSS guard spines stand beside IN and PRE; `edge_mv` read 0.47 mV at tt in a settle
run on commit be34975 (`signoff sim`), and the README gives every corner.

**Margin at slow transistors with fast passives.** `make crossings` on commit bda2022 at ss, 0 C
and 1.08 V with the passives at bcs read 49.3 degrees in fast mode with OUT at VDD - 0.1 V, against
64.6 at ss_cold, where the passives are at wcs. Three attempts, each on the crossing's extracted
loop deck:

| attempt | margin at the crossing | what else it did |
|---|---|---|
| Cc 3.0 pF | 56.4 deg | |
| Cc 3.5 pF | 61.3 deg | the clean-clone run of commit 308b957 failed `track_tt` (20.7 mV) and `track` (35.5 mV at ff_hot) at the ramp window's opening, because the first stage leaves the rail more slowly |
| Rc 37 to 53 kohm (rppd 70 to 100 um), Cc 2.5 pF | 58.1 deg | worst margin over the three corners 68.7 deg (was 61.5); ramp at ff_hot in fast mode 14.6 mV (was 19.5) |

Removing every wiring capacitance in a copy of the extracted netlist gave 57.3 degrees there, and
removing only the input stage's (the mirror node alone about 4 degrees) gave 54.9. The margin is
lost at OUT = VDD - 0.1 V, where the output PMOS carries the load and the crossover is highest.
Above the Rc zero the first two stages together give about gm1 Rc, so the crossover rises with gm of the
output devices, and the lower zero (1.2 MHz) gives phase back below the crossover. A sweep of the
rppd length on the same deck:

| Rc | crossing, fast | crossing, low-power | worst of the three corners |
|---|---|---|---|
| 37 kohm (70 um) | 49.3 | 61.4 | 61.5 |
| 48 kohm (90 um) | 55.9 | | |
| 53 kohm (100 um) | 58.1 | 67.1 | 68.7 |
| 56 kohm (105 um) | 58.8 | 68.0 | 69.9 |
| 63 kohm (120 um) | 59.9 | 70.8 | 69.1 |

Rc is 100 um, four 25 um segments in the layout as before. The loop row on the drawn core
(`signoff/core.toml`) reads 68.7 degrees worst, and `make crossings` gives the rest.

## Results and open points

In the clean-clone sign-off run of commit ec04b03 (core extracted):

- `settle_fast` reads 0.69 to 0.88 us and `settle_lp` 2.5 to 6.3 us over the corners. `edge_mv`
  reads 0.45 to 0.58 mV (0.64 to 1.29 mV in the run of commit 7654755). What is left is about 0.35 mV
  at every clock edge, equal in the two paths' periods (scratch run at tt, VSRC at VDD - 0.1 V).
  Before the last layout change a copy of the netlist with every phase-line coupling removed
  left 0.2 mV, so the phase lines' remaining coupling onto A, X and G (common to both attenuators,
  0.1 fF or less a line) still carries part of it.
- The offset sigma at tt is 4.51 mV in fast mode and 4.29 mV in low-power mode over 30 samples,
  near the 4 mV budget (3.81 and 3.72 mV with the samples of commit 7654755).
- The ramp rows read 14.3 mV at worst (ff_hot, fast mode, at the window's opening), against
  19.5 mV before Rc went to 53 kohm. While VSRC is under the rail gap the loop is saturated. Once
  VSRC passes OUT, OUT leaves the rail slowly at first: at ff_hot in the run of commit 7654755 its
  period means from 7.5 us were 12.4, 13.2, 15.1, 18.9, 26.5, 43.8 and 77.1 mV while VSRC rose
  13 mV a period, as from a stage whose drive is set by the small error and not by its tail.
  Z1 and K were not saved in that run. A clamp on the inner nodes' excursion at the rail would
  shorten this recovery; it was not tried.

The loop table above was taken on the first schematic and is kept for the history of the margin.
