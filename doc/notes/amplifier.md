# Amplifier

The amplifier is three stages between the attenuators and OUT. Both attenuators put the pair's
gates between 2VDD/3 + 33 mV and VDD - 33 mV, so a plain NMOS pair serves the whole input range.

## Stages

| block | device | size | reason |
|---|---|---|---|
| input | tail | 2u/2u, one bias unit | 1 uA fast, 0.25 uA low-power |
| input | pair | 8u/8u | weak inversion; W/L of 1 gives the drains headroom with G near VDD, except at ff_hot (Operating point); 64 um2 for matching |
| input | fold sources | 8u/4u, one unit each | half for the pair, half for the fold; 32 um2 for matching |
| input | cascodes | 4u/0.5u | fold pole far above the crossover |
| input | NMOS mirror | 1.5u/6u | the gain device's current density, so Z1 rests where the mirror's diode does |
| gain | common source | 5u/1u | 20 times the mirror's W/L at 20 times its current |
| gain | load | ten 4u/2u units | 10 uA fast, 2.5 uA low-power |
| input | Cm | 0.3 pF, OUT to the mirror node M | sets the loop gain below the crossover, so that it does not carry the output stage's gain (Distortion in fast mode) |
| gain | Cc, Rc | 0.5 pF, 53 kohm | Cc wraps the gain stage alone; Rc damps the inner loop through Cm (OUT's impedance peaks near 6 MHz at about 30 kohm without it, 2 kohm with it, tt) |
| output | PMOS, NMOS | 96u/0.2u, 32u/0.2u, 8 fingers | about 30 uA each at rest, 60 uA at 0.1 V from a rail |
| output | replica | 16u/0.2u, 5.3u/0.2u | one sixth of the output devices |
| output | R1, R2, replica | 47 + 156 kohm each side | 156 kohm segments bypassed in fast mode |
| output | bypass caps | 1 pF each | gates follow K with the 200 kohm of low-power mode |

The output stage's quiescent current follows the replica. The replica carries
(VDD - Vsg - Vgs)/R, and because R1 + R2 equals the replica resistor and the floating biases copy the
replica current, the output devices settle at six times it. In low-power mode every resistor grows
about four times and the output devices idle near 10 uA.

## Loop

The tables of this section were taken with Cc of 2.5 pF and no Cm, before the nested compensation
of Distortion in fast mode; its Attempts give the margins since, and the README the sign-off run's.

The loop bench breaks the loop at IN of the minus attenuator with both attenuators held, and it
checks OUT at 0.1 V, VDD/2 and VDD - 0.1 V, as the architecture asks, and at 0.2 V from each rail
(below). Its figures carry the level in their names (`margin_top_deg`, `dc_gain_bottom_db` and so
on). `signoff sim signoff/ormvel.toml loop`
and `signoff sim signoff/core.toml loop` on the working tree of commit 06763da (extracted core,
schematic bias and phase driver in both) gave the same figures:

| corner | mode | margin (deg) | crossover (MHz) | loop gain at 10 Hz (dB) | OUT - VSRC (mV) |
|---|---|---|---|---|---|
| tt | fast | 101.6 / 79.7 / 97.6 | 0.80 / 2.36 / 1.68 | 60.2 / 70.0 / 66.5 | -0.81 / -1.16 / -1.36 |
| tt | low-power | 90.9 / 80.5 / 80.2 | 0.23 / 0.35 / 0.39 | 59.8 / 65.4 / 67.4 | -0.66 / -1.08 / -1.25 |
| ss_cold | fast | 90.1 / 79.2 / 88.0 | 1.23 / 1.19 / 1.62 | 66.7 / 70.4 / 71.5 | -0.86 / -1.16 / -1.28 |
| ss_cold | low-power | 89.2 / 84.1 / 80.4 | 0.22 / 0.18 / 0.31 | 63.4 / 62.7 / 68.6 | -0.82 / -1.12 / -1.27 |
| ff_hot | fast | 100.7 / 73.0 / 98.0 | 0.94 / 3.24 / 1.09 | 57.6 / 69.0 / 59.9 | -0.85 / -1.30 / -2.14 |
| ff_hot | low-power | 91.3 / 75.8 / 81.2 | 0.22 / 0.56 / 0.39 | 55.0 / 66.3 / 63.7 | -0.65 / -1.25 / -1.74 |

Each cell gives OUT at 0.1 V, VDD/2 and VDD - 0.1 V in that order. The worst margin is 73.0 degrees
(ff_hot, fast mode, VDD/2).

The bench used to check OUT at 0.1 V plus 0.1, 0.5 and 0.9 of VDD - 0.2 V (0.2, 0.6 and 1.0 V at
tt). At those levels the same tree read 68.7 degrees worst (ff_hot, low-power mode, OUT at
VDD - 0.21 V), and `benches/crossings.toml` read 58.0 degrees at ss, 0 C, 1.08 V with the passives at
bcs in fast mode, against 64.9 at the new levels. At VDD - 0.1 V the output PMOS has left
saturation (at ff_hot the pair too, see Operating point) and the crossover is lower than about 0.1 V
further down (1.68 against 2.74 MHz at tt in fast mode), so the margin is higher. The worst
margin over the input range therefore lies between VDD/2 and VDD - 0.1 V, and none of the three
levels reaches it.

The bench therefore checks five levels: 0.1 V, 0.2 V, VDD/2, VDD - 0.2 V and VDD - 0.1 V (figures
named `bottom`, `low`, `mid`, `high` and `top`), the architecture's three and the inner two that the
row judged before. At ff_hot (`signoff sim signoff/ormvel.toml loop`, working tree of 26 December
2026 after commit d3a33f7, extracted core) the margins read 100.7, 92.2, 73.0, 73.6 and 98.0 degrees
in fast mode and 91.3, 89.2, 75.8, 69.1 and 81.2 degrees in low-power mode, so the row's worst,
69.1 degrees, again comes from VDD - 0.2 V. The table above holds the three levels of the
architecture only.

## Operating point

`make oppoint` runs `benches/oppoint.sp` at the loop bench's operating point and its three levels
(OUT at 0.1 V, VDD/2 and VDD - 0.1 V) on the schematic core, at the three corners of the sign-off in
both modes. The margin of a device is |vds| minus the saturation voltage vdss of its PSP instance.
The switches of the output stage and the bias are left out. The table below is from `make oppoint`
on the working tree of commit 06763da, in mV, with each amplifier cell at OUT = 0.1 V, VDD/2 and
VDD - 0.1 V. The bias does not see OUT, so its rows hold one figure.

| block | device | role | tt fast | tt low-power | ss_cold fast | ss_cold low-power | ff_hot fast | ff_hot low-power |
|---|---|---|---|---|---|---|---|---|
| input | M0 | tail | 440 / 586 / 733 | 500 / 646 / 792 | 353 / 481 / 610 | 403 / 531 / 660 | 523 / 687 / 843 | 598 / 762 / 922 |
| input | M1, M2 | pair | 310 / 159 / 7 | 325 / 174 / 22 | 337 / 205 / 73 | 346 / 214 / 81 | 263 / 93 / -72 | 286 / 115 / -53 |
| input | M3, M4 | fold sources | 57 / 60 / 62 | 33 / 37 / 41 | 43 / 46 / 48 | 24 / 27 / 30 | 68 / 71 / 74 | 40 / 44 / 49 |
| input | M5, M6 | cascodes | 572 / 563 / 556 | 705 / 691 / 681 | 453 / 445 / 440 | 563 / 552 / 543 | 676 / 666 / 658 | 841 / 823 / 812 |
| input | M8 | mirror output | 177 / 186 / 192 | 123 / 135 / 142 | 234 / 243 / 247 | 188 / 197 / 203 | 111 / 122 / 130 | 47 / 62 / 70 |
| input | M7 | mirror diode | 148 / 145 / 142 | 99 / 94 / 89 | 202 / 199 / 196 | 159 / 155 / 151 | 84 / 81 / 78 | 25 / 19 / 13 |
| gain | M1 | common source | 515 / 432 / 381 | 605 / 457 / 371 | 495 / 385 / 344 | 547 / 415 / 323 | 541 / 460 / 405 | 658 / 494 / 407 |
| gain | M2 to M11 | load | 402 / 482 / 532 | 363 / 508 / 593 | 339 / 445 / 486 | 325 / 456 / 546 | 441 / 518 / 571 | 391 / 552 / 637 |
| output | M15 | PMOS output | 986 / 479 / -32 | 988 / 485 / -27 | 881 / 437 / -15 | 881 / 439 / -13 | 1085 / 515 / -55 | 1090 / 525 / -46 |
| output | M16 | NMOS output | -31 / 478 / 980 | -30 / 481 / 982 | -15 / 435 / 876 | -15 / 436 / 877 | -51 / 518 / 1081 | -47 / 524 / 1084 |
| output | M13 | PMOS floating-bias source | 189 / 264 / 312 | 95 / 224 / 300 | 235 / 317 / 381 | 169 / 290 / 375 | 117 / 184 / 231 | 5 / 135 / 208 |
| output | M14 | NMOS floating-bias sink | 270 / 216 / 182 | 267 / 173 / 118 | 350 / 277 / 253 | 350 / 250 / 181 | 183 / 135 / 101 | 172 / 83 / 37 |
| output | M3, M4 | replica diodes | 214 / 214 / 214 | 172 / 172 / 172 | 275 / 275 / 275 | 246 / 246 / 246 | 136 / 136 / 136 | 86 / 86 / 86 |
| bias | M12A to M12D | IU sources | 466 | 581 | 258 | 358 | 672 | 810 |
| bias | M14 | VBP mirror | 160 | 122 | 207 | 174 | 102 | 57 |
| bias | M19 | VBP mirror cascode | 359 | 488 | 179 | 289 | 542 | 699 |
| bias | M17 | VCP sink | 495 | 620 | 370 | 472 | 617 | 773 |
| bias | M13, M15, M16, M18 | diodes | 153 | 109 | 211 | 171 | 84 | 33 |
| input | | G under VDD | 367 / 200 / 34 | 367 / 200 / 34 | 327 / 181 / 34 | 327 / 180 / 34 | 406 / 220 / 34 | 406 / 220 / 34 |
| input | | fold node under VDD | 200 / 202 / 205 | 149 / 153 / 157 | 168 / 171 / 173 | 127 / 130 / 134 | 237 / 240 / 242 | 175 / 179 / 184 |
| bias | | VCP under VDD | 575 | 465 | 596 | 505 | 548 | 414 |

In low-power mode M12B to M12D carry no current and only M12A is listed. Every device that is not
a switch or a diode keeps 50 mV at every corner, level and mode, except these:

- the pair at VDD - 0.1 V, at tt (7 and 22 mV in fast and low-power mode) and at ff_hot (-72 and
  -53 mV, so in triode)
- the fold sources at every level in low-power mode (24 to 49 mV) and at ss_cold in fast mode (43 to
  48 mV)
- the output device that carries the load at 0.1 V from its rail (M16 at 0.1 V and M15 at
  VDD - 0.1 V), -13 to -55 mV at every corner
- at ff_hot in low-power mode, the floating bias of the idle output device (M13 with 5 mV at 0.1 V,
  M14 with 37 mV at VDD - 0.1 V) and the mirror output M8 (47 mV at 0.1 V)

### Headroom at the top of the input range

In weak inversion PSP's vdss does not fall below about 4.5 kT/q, 116 mV at 27 C and about 130 mV at
70 C, whatever the width (a scratch run of single NMOS devices at 27 C, and the weak-inversion
devices of the ff_hot operating points). At the top of the range G sits 33 mV under VDD, the pair's
sources sit Vgs1 under G and its drains Vsd3 under VDD. The pair's and the fold sources' margins
therefore add up to 33 mV + Vgs1 - vdss1 - vdss3 there, and VCP only moves the split between them.
Both reach 50 mV only if Vgs1 is at least vdss1 + vdss3 + 67 mV. From the same operating points at
VDD - 0.1 V:

| corner | mode | Vgs1 (mV) | vdss1 + vdss3 + 67 mV | short by (mV) |
|---|---|---|---|---|
| tt | fast | 304 | 334 | 30 |
| tt | low-power | 260 | 296 | 36 |
| ss_cold | fast | 323 | 302 | none |
| ss_cold | low-power | 284 | 272 | none |
| ff_hot | fast | 289 | 386 | 97 |
| ff_hot | low-power | 232 | 334 | 102 |

VCP is one voltage for all three levels, and the fold sources' margin is lowest at 0.1 V, so their
shortfall in low-power mode belongs to the same sum. Raising Vgs1 by 100 mV in weak inversion asks
for a pair with about a fifteenth of its W/L, and the fold sources' vdss cannot fall, since they sit
at the floor in low-power mode. We made three attempts, each in a scratch copy of the schematic core
on the working tree of commit 06763da (scratch runs, 26 December 2026), with the oppoint and loop
benches at every corner in both modes. A DC source in series with the input stage's VCP pin stood
for a new size of M16 or R2.

| design | tt fast | tt low-power | ss_cold fast | ss_cold low-power | ff_hot fast | ff_hot low-power |
|---|---|---|---|---|---|---|
| as drawn | 7 / 57 | 22 / 33 | 73 / 44 | 81 / 24 | -72 / 68 | -53 / 40 |
| 1a, VCP 30 mV nearer VDD | 32 / 32 | 46 / 8 | 97 / 19 | 105 / -1 | -50 / 43 | -30 / 15 |
| 1b, VCP 60 mV nearer VDD | 56 / 7 | 70 / -15 | 122 / -6 | 128 / -24 | -27 / 18 | -8 / -8 |
| 1c, VCP 30 mV further from VDD | -17 / 83 | -2 / 58 | 48 / 69 | 57 / 49 | -92 / 94 | -74 / 65 |
| 2, pair 4u/16u | 53 / 56 | 67 / 32 | 112 / 43 | 120 / 23 | -23 / 67 | -2 / 38 |
| 3, pair 2u/32u | 96 / 54 | 109 / 30 | 148 / 41 | 156 / 21 | 29 / 64 | 47 / 35 |

Each cell gives the pair's margin at VDD - 0.1 V and the fold sources' at 0.1 V, in mV. Both pairs
keep the gate area of 64 um2, so their Vth mismatch stays as it is. What the attempts did
to the loop (loop bench, schematic core, fast mode unless named):

| design | crossover at VDD/2, tt / ss_cold / ff_hot (MHz) | loop gain at ff_hot, 0.1 V / VDD/2 / VDD - 0.1 V (dB) | OUT - VSRC at VDD - 0.1 V, ff_hot fast / low-power (mV) |
|---|---|---|---|
| as drawn | 2.57 / 1.27 / 3.57 | 57.7 / 69.2 / 58.5 | -2.81 / -2.13 |
| 1a | 2.55 / 1.25 / 3.55 | 57.8 / 69.2 / 60.3 | -2.29 / -1.80 |
| 1b | 2.50 / 1.22 / 3.50 | 57.7 / 69.2 / 61.5 | -2.03 / -1.69 |
| 1c | 2.58 / 1.27 / 3.58 | 57.7 / 69.2 / 56.1 | -3.73 / -2.82 |
| 2 | 1.48 / 0.81 / 2.01 | 53.3 / 64.9 / 57.4 | -2.98 / -2.18 |
| 3 | 0.77 / 0.46 / 1.03 | 47.6 / 59.2 / 52.8 | -4.60 / -3.37 |

- Attempt 1 moves the shortfall from one device to the other and leaves the sum where it was. No VCP
  gives both devices 50 mV at tt or ff_hot, and the VCP that does at ss_cold (15 to 30 mV further
  from VDD) costs the pair at the other two corners.
- Attempt 2 gives the pair about 50 mV more margin and leaves ff_hot 56 and 64 mV short of the sum.
  It costs about 4 dB of loop gain and 40% of the crossover at every corner, and the error at
  VDD - 0.1 V grows.
- Attempt 3 gives the pair about 100 mV more margin, but its gm1 falls to about a third. The sum at
  ff_hot is still 7 and 18 mV short, the crossover falls to 0.46 MHz at ss_cold (under the
  architecture's 0.7 MHz), about 10 dB of loop gain are lost, and the error at VDD - 0.1 V grows to
  4.6 mV.

None of them was kept. What the lost headroom costs was measured directly in a fourth scratch copy,
with a -100 mV source in series with each pair gate, which gives the pair 87 to 91 mV more margin at
the same currents. At tt and ss_cold the pair is saturated as drawn, and the shift moved the loop
gain at VDD - 0.1 V by 1 dB or less. At ff_hot:

| mode | loop gain at VDD - 0.1 V, as drawn / shifted (dB) | follower error at VDD - 0.1 V, as drawn / shifted (mV) |
|---|---|---|
| fast | 58.5 / 62.1 | -2.80 / -1.74 |
| low-power | 62.8 / 64.9 | -2.12 / -1.51 |

The follower errors are the follow bench's level at VDD - 0.1 V on the schematic core (`signoff sim`
with the scratch configuration, ff_hot). The pair in triode therefore costs 1.1 mV of follower error
in fast mode and 0.6 mV in low-power mode at the top of the range, against the 20 mV row. The fold
sources short of 50 mV cost nothing that the loop bench shows. In attempt 1b, with them at -24 mV at
ss_cold in low-power mode, the loop gain moved by 0.3 dB or less and the error by under 0.25 mV at
every level.

### Near the rails

At 0.1 V from a rail the output device that carries the load has vds = 0.1 V, under the vdss
floor, so no size or bias gives it a positive margin. Its cost shows in the loop gain at those
levels (Loop above). At the same levels the other output device is being turned off, and its
floating bias is pushed toward the rail with its gate. At ff_hot in low-power mode this leaves M13
with 5 mV and M14 with 37 mV. The drain of M8 is Z1, one gain-device Vgs above VSS, and its margin
is lowest at ff_hot in low-power mode with OUT at 0.1 V, where K, the gain device's drain, sits
highest. These three are not tied to the input's headroom, and no change was tried for them.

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

**Pair and fold sources short of margin at the top of the range.** The bias note's margins had been
taken before VCP moved, with one fold source and its cascode as load. `make oppoint` then put the
pair at -72 mV (fast) and -53 mV (low-power) with OUT at VDD - 0.1 V at ff_hot, and the fold sources
at 24 mV in low-power mode at ss_cold. The cause is the headroom at the top of the input range. In
three attempts no change kept both devices at 50 mV at every corner, and the longer pairs that came
nearest cost loop gain, crossover and follower error (Operating point). The design is unchanged.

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
(`signoff/core.toml`) read 68.7 degrees worst at the bench's former levels and reads 73.0 at the
architecture's (Loop above), and `make crossings` gives the rest.

## Distortion in fast mode

The stretch row `thd` (20 kHz, 0.9 Vpp about VDD/2, fast mode, tt, goal -60 dBc) reads -51.2 dBc.
The thd deck now takes the signal frequency `fsig` (default 20 kHz; the run is 7 us plus one signal
period) and the front end takes the load resistor `rl` (default 10 kohm) and the source resistor
`rsource` (default 1 kohm), so the row runs as before. `post.py thd` prints, beside `thd_dbc`,
harmonics 2 to 5 as `hN_mv`, `hN_dbc` and `hN_deg`. The phase is the harmonic's against N times the
fundamental's in the cosine convention: a memoryless curvature gives 0 or 180 degrees, an error that
follows the slope of the signal gives about +-90 degrees (+90 for H2 when the error is smaller in
the upper half of the swing).

### Runs

Each is a run of the worktree of commit e4cdd27 on 2026-12-26 (`signoff sim signoff/ormvel.toml thd
--corner tt --at fast=1 [--at ...] -j 1`, extracted core, ctrl in Icarus, one thread):

| run | what changed | thd_dbc | H2, mV / dBc (deg) | H3, mV / dBc (deg) | CPU |
|---|---|---|---|---|---|
| a | nothing (20 kHz, 10 kohm and 10 pF, 1 kohm source) | -51.21 | 1.136 / -51.96 (+87.1) | 0.489 / -59.27 (-94.0) | 155 s |
| b | `fsig=2k` | -70.33 | 0.124 / -71.16 (+72.9) | 0.051 / -78.86 (-105.6) | 1,449 s |
| c | `rl=1e15`, no resistive load (10 pF kept) | -63.72 | 0.265 / -64.61 (+90.0) | 0.125 / -71.14 (-87.8) | 178 s |
| d | `rsource=1e-3`, ideal source at the pin | -51.21 | 1.138 / -51.94 (+86.7) | 0.487 / -59.32 (-95.2) | 164 s |

H4 and H5 stay under -83 dBc in every run, and the fundamental reads 449.8 to 449.9 mV. Run a
repeats the sign-off's -51.21 dBc.

- H2 falls by 19.2 dB for a tenth of the frequency (run b), and sits near +90 degrees at 20 kHz. It
  is an error that follows the slope, not a static curvature such as the attenuator, the pre-charge
  current or a DC gain that varies with the level.
- The source network plays no part (run d: thd_dbc the same, H2 and H3 within 0.05 dB).
- The load does (run c: H2 12.6 dB lower without the 10 kohm).

OUT - VSRC, averaged over each clock period, fits e = s(x) + tau(x) dVSRC/dt within 16 to 29 uV rms
(cubics in x = (VSRC - VDD/2)/0.45 V). The lag tau is 1/(2 pi f |T(f)|) for a loop gain T that falls
as 1/f. At 0.15, 0.3, 0.6, 0.9 and 1.05 V it reads 152, 118, 76, 65 and 69 ns in run a, 149, 119,
75, 62 and 71 ns in run b, and 47, 40, 30, 28 and 30 ns in run c. Its linear term gives H2 = 1.10 mV
and its square term H3 = 0.49 mV in run a, which is what was measured. The static part s(x) gives H2
of 0.04 to 0.08 mV (-75 to -82 dBc).

The loop bench on the same worktree (`signoff sim signoff/ormvel.toml loop --corner tt --at fast=1`)
reads |T(20 kHz)| = 38, 58, 110, 126 and 69 at OUT = 0.1, 0.2, 0.6, 1.0 and 1.1 V, with the phase
within 1 degree of -90. Its crossovers are 0.80, 1.30, 2.36, 2.74 and 1.68 MHz; the 1.30 and 2.74
MHz often quoted for the ends belong to 0.2 V and VDD - 0.2 V. A lag interpolated through these five
levels (PCHIP or cubic spline), plus the bench's static errors, gives these harmonics:

| | 20 kHz, H2 | 20 kHz, H3 | 2 kHz, H2 | 2 kHz, H3 |
|---|---|---|---|---|
| from the loop bench | -53.1 to -51.8 dBc (+89.5 deg) | -58.8 to -60.0 dBc (-89 deg) | -72.8 to -71.5 dBc (+74 to +76 deg) | -78.8 to -79.7 dBc (-98 to -103 deg) |
| run a or b | -51.96 dBc (+87.1 deg) | -59.27 dBc (-94.0 deg) | -71.16 dBc (+72.9 deg) | -78.86 dBc (-105.6 deg) |

At 2 kHz the loop gain has left its 1/f slope (phase about -70 degrees), so the static part turns
the H2 phase toward 0.

### Mechanism

Cc and Rc wrap only the gain stage (Z1 to K), and the output stage follows them. Below the crossover
the loop gain is therefore about beta gm1 A3 / (2 pi f Cc), with A3 the output stage's gain from K:
(gm15 + gm16) / (1/RL + gds15 + gds16). A scratch operating-point run gave the terms (schematic
core, the loop bench's fixture, tt, fast mode, run of the worktree of commit e4cdd27 on 2026-12-26),
with currents in uA and conductances in uS:

| OUT (V) | I15 / I16, 10 kohm | gm15 + gm16 | gds15 + gds16 + 1/RL | A3, 10 kohm | I15 = I16, no load | A3, no load |
|---|---|---|---|---|---|---|
| 0.15 | 8.3 / 53.5 | 1345 | 212 | 6.3 | 26.7 | 19.1 |
| 0.3 | 16.3 / 46.4 | 1435 | 179 | 8.0 | 31.2 | 23.6 |
| 0.6 | 38.1 / 38.3 | 1773 | 156 | 11.4 | 38.2 | 31.9 |
| 0.9 | 61.5 / 31.7 | 2035 | 157 | 12.9 | 42.4 | 35.7 |
| 1.05 | 72.4 / 27.6 | 2063 | 198 | 10.4 | 43.1 | 27.4 |

gm1 moves only from 12.8 to 13.8 uS over the same range. Two things make A3 vary:

- Gm, mostly the odd part, so H2. At the bottom the NMOS sinks the load and the PMOS is nearly off
  (8 uA). At the top the idle NMOS keeps 28 uA, since at vds near 1 V the barrier lowering of its
  0.2 um channel holds it on. Even without load the idle current drifts from 27 to 43 uA over the
  swing. Run c therefore keeps about the same relative variation at about 2.5 times the loop gain
  (2.8 times A3).
- gds, the even part, so most of H3. Each output device's gds rises as it nears its rail: 109 uS for
  the NMOS at 0.15 V and 80 uS for the PMOS at 1.05 V, against 100 uS for the load.

By the same interpolation, with the other terms held at their mid-rail values, Gm alone gives about
60% of H2 and gds alone about 60% of H3. The aim is therefore a loop gain at 20 kHz that does not
carry A3, rather than a different output stage. Longer output devices (scratch AC runs, L from 0.2
to 0.4 um, both sides or the NMOS side alone) bought only 4 to 7 dB in the estimate below, and they
drew 3.5 to 24 uA more quiescent current.

### Nested compensation

Nested compensation: cut Cc from 2.5 pF to 0.5 pF (Rc kept) and add Cm = 0.25 pF from OUT to F1, the
fold node on the mirror side. Current into F1 passes the mirror and leaves Z1, so this feedback is
negative. Below the crossover the loop gain becomes beta gm1 / (2 pi f (Cm + Cc/A3)). Cc/A3 is then
0.04 to 0.08 pF against 0.25 pF. Over the swing (0.15 to 1.05 V) |T(20 kHz)| then spans 89 to 118
instead of 53 to 136 at tt, a lag that varies by +-14% instead of +-44%.

Scratch AC runs (schematic core with the loop bench's fixture, ideal capacitors, eleven levels from
0.1 V to VDD - 0.1 V, run of the worktree of commit e4cdd27 on 2026-12-26) compared the values then drawn (Cc 2.5 pF)
with the proposal:

| corner | mode | least margin, Cc 2.5 pF / proposed (deg) | crossover, Cc 2.5 pF / proposed (MHz) |
|---|---|---|---|
| tt | fast | 81.6 / 82.5 | 0.85 to 3.05 / 1.51 to 2.27 |
| ff_hot | fast | 79.3 / 81.2 | 0.89 to 3.83 / 1.63 to 2.57 |
| ss_cold | fast | 72.4 / 73.4 | 0.71 to 2.34 / 1.29 to 1.96 |
| ss, 0 C, 1.08 V, passives bcs | fast | 64.7 / 71.2 | 0.76 to 2.61 / 1.44 to 2.31 |
| ff, 70 C, 1.32 V, passives wcs | fast | 81.8 / 83.4 | 0.73 to 3.82 / 1.43 to 2.26 |
| tt | low-power | 77.4 / 84.4 | 0.24 to 0.58 / 0.55 to 0.87 |
| ff_hot | low-power | 76.5 / 82.9 | 0.21 to 0.71 / 0.58 to 1.08 |
| ss_cold | low-power | 78.1 / 81.6 | 0.21 to 0.44 / 0.46 to 0.66 |

The estimate is the one above, a lag interpolated through the eleven levels at tt. It reads -51.5
dBc for the schematic with Cc 2.5 pF (run a: -51.21) and -63.4 dBc for the proposal (H2 -64.0, H3 -73.1 dBc).
Neighbouring values read worse: Cm = 0.15 pF gave 54.0 degrees at ss with bcs passives, and Cc = 0.7
pF (with Cm = 0.2 pF) gave -61.3 dBc. A 0.2 V step with the attenuators held (from 0.1, 0.5 and 0.9
V up and from 0.7 V down) settled to 2 mV in 0.27 to 0.40 us at tt, ff_hot and ss_cold, against 0.35
to 0.89 us as drawn. The exception is the top step at ss_cold, which took 1.49 us against 3.25 us.
Every step overshot by under 0.4 mV.

These were estimates from AC runs. The attempts below are the circuits drawn and run.

### Attempts

Each attempt was run on the schematic core (`signoff sim signoff/ormvel.toml BENCH --schematic`,
one thread a run) on a worktree of commit df0e1d6 with the change applied, on 2026-12-26; attempt 2
was also run with the core drawn and extracted. Their logs were in scratch folders that did not
survive the session, so the figures below are those read from the runs at the time. The base is
the same worktree with no change.

| figure | base (Cc 2.5 pF) | attempt 1 (Cc 0.5 pF, Cm 0.25 pF OUT to F1) | attempt 2 (Cc 0.5 pF, Cm 0.3 pF OUT to M) |
|---|---|---|---|
| thd at tt, fast mode (dBc) | -51.48 | -63.5 | -62.09; extracted -61.56 (H2 -61.91, H3 -72.68) |
| least phase margin, fast mode, three corners (deg) | 76.5 | 74.6 | 93.0; extracted 93.6 at ff_hot |
| least phase margin, low-power mode (deg) | 73.0 | 79.9 | 93.5; extracted 91.9 at ss_cold |
| least phase margin, micro-power mode (deg) | 69.9 | 78.3 | 88.1; extracted 86.2 at ss_cold |
| settle_fast at ss_cold (us) | 0.92 | 0.74 | 1.10 |
| settle_lp at ss_cold (us) | 3.59 | 1.84 | 3.43 |
| settle_micro at ss_cold (us) | no figure (timestep too small at a 200 ns step limit) | 8.65 | 13.8 |
| follower error at ff_hot, fast mode (mV) | 2.80 | 2.84 | 2.71 |
| rail gap at ff_hot, fast mode (mV) | 16.5 | 7.78 | 9.17 |
| supply current at tt, fast mode (uA) | 70.3 | 70.27 | 70.29 |
| ripple over two mismatch samples (mV) | 0.70 to 1.10 | 0.97 to 1.44 | 0.75 to 1.16 |
| pre-charge glitch over the same samples (mV) | 0.29 to 0.32 | 0.38 to 0.44 | not read |

- Attempt 1 is the proposal above. It met the goal, but Cm on the fold node F1 rang near 10 MHz with
  the cascode's source resistance, and the ripple and the pre-charge glitch grew by a third.
- Attempt 2 moves Cm to the mirror node M, where the fold current has already passed the cascode,
  and makes it 0.3 pF. The ringing went, the margins rose by 15 to 20 degrees in every mode, and
  the ripple returned to the base's. Two neighbours were run as part of it: Cc of 1 pF read -57 dBc,
  and Cm of 0.6 pF settled the 0.1 to 0.3 V step too late for the model's fit.
- The model bench with attempt 2 (`signoff sim signoff/ormvel.toml model`, commit 0b29f29, extracted
  core, one thread) read settle_err_pct 1.06 at ss_cold and 1.68 at ff_hot (row limit 15), with
  settle_err_lp_pct 6.95 and 5.54 and settle_err_micro_pct 6.70 and 12.23.
- The drawn core with attempt 2 (`signoff run signoff/core.toml` on the same worktree: DRC, LVS and
  the loop row in all three modes) gave SIGNOFF PASS. The capacitors are drawn as 18.2 and 14.1 um
  squares, where Cc was one 41 um square.

Attempt 2 is drawn (commit 0b29f29). The settling at ss_cold in fast and micro-power mode is slower
than the base's and stays inside its rows (2 and 80 us); what slows it was not looked into. A third attempt was not needed.

In the clean-clone sign-off run of commit 402af2e (R9 to R12 redrawn since, layout note) the thd row
reads -63.12 dBc at tt in fast mode: H2 0.297 mV, -63.61 dBc (+87.7 deg), H3 0.102 mV, -72.91 dBc
(-86.5 deg), against the fundamental's 449.8 mV. H2 keeps the phase of a lag, 11.7 dB lower than
in run a above. The loop's least margin over the five levels reads 77.9 deg (ss_cold, fast mode,
VDD/2), 81.5 deg in low-power mode and 80.8 deg in micro-power mode, and the crossovers at tt in
fast mode read 1.31, 1.54, 1.91, 2.04 and 1.71 MHz at the five levels, a spread of 1.6:1 where it
was 3.4:1. The settling rows read 0.71 to 0.75 us in fast mode, the ramp rows 5.4 mV at worst
(14.6 mV before) and the fast-mode supply 75.3 uA at tt. The README gives every row.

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

Open from the operating point (`make oppoint` on the working tree of commit 06763da):

- The pair leaves saturation with OUT at VDD - 0.1 V at ff_hot, which costs 1.1 mV of follower error
  in fast mode and 0.6 mV in low-power mode there. The pair at tt and the fold sources in low-power
  mode keep less than 50 mV. The headroom at the top of the range sets this (Operating point).
- M13 and M14 of the output stage at ff_hot in low-power mode (5 and 37 mV) and M8 (47 mV) keep less
  than 50 mV at 0.1 V from a rail, and no change has been tried for them.
- The loop bench's three levels do not include the worst margin over the range, which lies about
  0.1 V under the top level (Loop).
- THD in fast mode was -51.2 dBc against the -60 dBc goal, from the loop gain at 20 kHz, which
  carried the output stage's gain and varied 2:1 over the swing. Nested compensation (attempt 2 of
  Distortion in fast mode) brought it to -61.56 dBc on the extracted core.
