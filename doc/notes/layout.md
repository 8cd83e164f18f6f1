# Core layout

`ormvel_core` is drawn by `layout/core.py` from the kit's PCells (library SG13_dev) and straight
wires. The script reads every W, L, ng and every capacitor and resistor size from the leaf netlists
in `build/xschem/`, so a resized device needs no edit. Placement is written out in one table per
leaf, which names each instance and its row and order. The script stops when a table misses an
instance of the netlist or names one that is not there. `make layout` writes
`build/gds/ormvel_core.gds` and the LVS schematic `build/lvs/ormvel_core.spice`, and `make layout-plot`
redraws `doc/core_layout.png`.

![Core layout](../core_layout.png)

The picture is from the GDS of the run of the worktree of commit b6697a2 on 2026-12-26.

## Floorplan

The leaves stand in one row with their top edges aligned, under a channel of horizontal Metal3
tracks that carries every net between them. The attenuator of the minus input is the same cell as
that of the plus input, mirrored about the input pair, so G+ and G- have the same length and
surroundings.

| leaf | placed at x (um) | size (um) | contents |
|---|---|---|---|
| `ormvel_output` | 0 | 369 x 102 | transistor rows, micro-power resistors, resistor row, C1 and C2 |
| `ormvel_gain` | 373 | 92 x 33 | transistor rows, R1, C1 (Cc) |
| `ormvel_scba` (xatp) | 468 | 254 x 164 | A switches, capacitor array, X switches |
| `ormvel_input` | 727 | 145 x 40 | one NMOS and one PMOS row, C1 (Cm) |
| `ormvel_scba` (xatn, mirrored) | 876 | 254 x 164 | as xatp |

The table and the core's 1133 um by 190 um are read from the GDS that `make layout` drew on the
working tree of 26 December 2026 that redrew R9 to R12 (Micro-power devices below), after commit
0b29f29, where Cc shrank from a 41 um to an 18.2 um square and Cm, a 14.1 um square, joined the
input leaf (amplifier note, Distortion in fast mode). The core was 1108 um by 190 um in the GDS of
the run of the worktree of commit b6697a2 on 2026-12-26, after the micro-power devices, and 995 um
by 189 um in the GDS of commit 1254384 before them.
Inside a leaf, each block (a set of transistor rows, a resistor row, a group of capacitors or the
array) is a subcell, and the leaf has a small channel of its own for nets that join two of its
blocks (A and X of each path in `ormvel_scba`).

Wiring uses one layer for each direction:

- Metal1 stays inside a device. Every source and drain strip gets a Via1 at its top end and every
  gate a poly bar and contact under the active area.
- Metal2 straps run vertically from each terminal to its net's track, source and drain upwards and
  gates downwards.
- Metal3 holds one horizontal track for each net of a row, gates below the row and sources and drains
  above it. Supply tracks are 0.8 um wide, the others 0.3 um.
- Metal4 spines run vertically from the tracks of a block up to the channel. Every net that leaves
  its block, or has tracks in two rows, has one spine.
- Metal5 and TopMetal1 are kept for the capacitor plates.

Every transistor row has a substrate tie (ptap) or well tie (ntap) strip along both long sides,
strapped to the supply track of each band. One NWell covers each PMOS row with its two ntap strips.
With these strips the kit's latch-up rules (LU.a and LU.b) hold everywhere.

A and X of a path float during the hold, so in `ormvel_scba` they are kept apart from the other path
and from the switching nets:

- In the array, path P drops A and X in the gap on the left of C1 and path Q in the gap on its right.
  Where a spine passes the other row it runs under the VDD plate.
- The A spines leave the A switch block on the side facing the array, with a VDD spine between
  them. The X spines leave the X switch block on the side facing the array, in the order X of P,
  VDD, X of Q, VDD, so the phase spines of that block sit behind a guard.
- In the drain bands of both switch blocks a supply shield track separates A of P, the IN and PRE
  tracks and A of Q, and in the X switch row X of P, G and X of Q.
- The leaf channel holds A and X of both paths with a VDD shield track below, between and above
  them. A shield is tied to every VDD spine that it crosses.
- The VSS spine of the A switch block is the leftmost spine of the leaf, between the phase spines
  and the neighbouring leaf.

In the top channel G+ and G- share the lowest track, which they can do because G+ ends at the left
edge of the input pair and G- starts at its right edge. The phase lines are the highest tracks, with
both supplies between them and the amplifier nets. In the X switch block the G spine sits on the
side facing the input pair, away from the phase spines.

## Matching

- Each `ormvel_scba` has one array of 5 x 4 `cap_cmim` units of 31.6 um, 6 um apart. The two middle
  rows hold C2 C1 C2 of path P and of path Q, and the outer ring holds 14 dummy units. Because C1
  sits midway between its two C2 units, a linear gradient in any direction cancels in
  C1/(C1 + C2) of each path, so the two paths keep equal ratios as well. The total capacitance of
  P and Q differs by the gradient across one row pitch, which does not enter the ratio.
- Every unit but the two C1 sits on one Metal5 bottom plate on VDD. The bottom plate of each C1
  (A) is an island cut out of that plate with a tab into the gap beside C1, and the joined top plates
  of a row (X) drop to a small Metal5 island in the same gap (left of C1 for P, right of it for Q). A dummy's top plate is tied to the VDD plate on its outer side, so LVS
  drops it as a shorted device.
- The input pair, the NMOS mirror (M7, M8) and the PMOS fold sources (M3, M4) are each split into
  two units per device and drawn A A B B between two dummies, with both units of a device side by
  side. That is not common-centroid. The GDS of `make layout` places the centres of M1's and M2's
  units 19.36 um apart, those of M7 and M8 15.36 um apart and those of M3 and M4 12.60 um apart
  (instance origins read from `build/gds/ormvel_core.gds` with KLayout, 26 December 2026), so a
  linear gradient along the row enters each pair's offset in full. Every dummy has drain, gate and
  source on the row's supply.
- G+ and G- are equally long only up to the input leaf. Inside it they differ: the review of the
  built design measured 47.5 um of Metal3 on G+ against 87.2 um on G-; we have not measured them
  again. The kit's mismatch models draw each device at random and know no gradient, so no run
  shows what the A A B B placement costs. A common-centroid redraw stands in the pending list.
- The output transistors keep their fingers. The floating-bias resistors (R1 to R4 and R5 to R8) sit
  in one row beside the replica devices. Each resistor is an even number of straight rppd segments of
  at most 25 um (`b = 0`), joined by Metal1, so both its ends reach the tracks below. LVS merges
  the segments in series and the split transistors in parallel.

## Micro-power devices

The output stage's micro-power set (the MICRO inverter M17/M18, the transmission gates M19 to M26
and the resistors R9 to R12) is drawn in the output leaf, and the rest of the core only moved to
make room. The sizes below are from the run of the worktree of commit b6697a2 on 2026-12-26.

- M17 to M26 are five more units in each row of the transistor block, between the FASTS inverter
  (M1, M2) and the gates at K (M9 to M12). The block is now 57 um wide and 69 um tall.
- R9 to R12 (1300 um each, w = 0.5 um) form a block of their own, `ormvel_output_micro`, placed
  between the transistor block and the row of R1 to R8. It is 108 um wide and 90 um tall. Each
  resistor is 16 straight rppd segments of 81.25 um (the longest under 100 um that keeps an even
  count and the 5 nm grid), and the four stand side by side in one row over their tracks. They
  were first drawn as four rows of 52 segments of 25 um, 87 um wide and 117 um tall, which put 208
  resistor devices into the extracted netlist against 64 now, each a model instance with internal
  nodes in every transient bench (132 rppd devices in the extracted core in all, 278 before).
- RAM, RBM, PM and NM join the gates to the resistors over the leaf's own channel, as RA, RC, PA
  and NA do.
- MICRO has a top-channel track just above FASTS and reaches its pin at the left edge of the core
  in the same way.

The output leaf grew to 348 um by 129 um with the first drawing of R9 to R12 and is 369 um by
102 um with the second, so the core is now 1133 um wide. Its height of 190 um is
still set by the attenuators. Nothing else was redrawn: the leaves stay in one row, the gain,
attenuator and input leaves are unchanged apart from their position, the resistor row of R1 to R8
is the same cell as before, and most of the area below the other blocks of the output leaf stays
empty. The compact redraw of the whole core is still open.

`signoff run signoff/core.toml` passed in that run.

| check | result |
|---|---|
| DRC (kit KLayout deck, density rules off) | 0 errors |
| LVS | 102 devices and 26 ports match |
| extraction (C only) | 5241 fF of wiring capacitance |
| planted fault `layout_track_space` | caught by DRC (M3.b) |
| `make rules` | LU.b and wide-metal spacing, 0 violations |

With Cc at 0.5 pF, Cm and R9 to R12 in 16 segments each, `signoff run signoff/core.toml` on the
working tree of 26 December 2026 after commit 0b29f29 passed again: 0 DRC errors, 103 devices and
26 ports matched in LVS, 5411 fF of wiring, the planted track fault caught, and a least loop
margin of 81.5, 77.9 and 80.8 deg in low-power, fast and micro-power mode over the three corners
(the loop row on the core alone). The table below is of the first drawing of the micro-power
devices, before the nested compensation.

Phase margin of the loop on the extracted core (`loop.pm_deg`, limit 55 deg). Micro-power mode is
`fast = 0` with `slow = 1`, and its least margin lies at OUT = VDD - 0.2 V at every corner.

| corner | low power (deg) | fast (deg) | micro-power (deg) |
|---|---|---|---|
| tt | 69.1 | 73.9 | 62.9 |
| ss_cold | 74.8 | 68.4 | 66.2 |
| ff_hot | 65.7 | 70.5 | 62.1 |

## Results

All figures come from `signoff run signoff/core.toml`, which ran DRC, LVS, C-only extraction and the
`loop` bench on the extracted core, and passed. The tables below were taken before the shields of
the next sections were added and before Rc went to 53 kohm; the README gives the figures of the
final sign-off run (commit ec04b03: 88 devices and 25 ports match, 3925 fF of wiring, loop margin
68.7 deg at worst).

| check | result |
|---|---|
| DRC (kit KLayout deck, density rules off) | 0 errors |
| LVS (Magic and netgen) | 88 devices and 25 ports match |
| extraction | 3389 fF of wiring capacitance |
| `python3 layout/rules.py build/gds/ormvel_core.gds` | LU.b and wide-metal spacing, 0 violations |

Phase margin of the loop (`loop.pm_deg`, limit 55 deg), schematic against extracted core. The
schematic figures were taken with `signoff sim signoff/core.toml loop --corner CORNER --schematic`
on the same leaf netlists.

| corner | mode | schematic (deg) | extracted (deg) |
|---|---|---|---|
| tt | low power | 70.5 | 67.2 |
| tt | fast | 76.8 | 72.0 |
| ss_cold | low power | 73.6 | 71.0 |
| ss_cold | fast | 70.7 | 66.0 |
| ff_hot | low power | 67.7 | 63.6 |
| ff_hot | fast | 72.9 | 69.1 |

Extracted wiring capacitance of the nets that the schematics had estimated:

| net | extracted (fF) | former estimate (fF) |
|---|---|---|
| A of a path (`xatp_a_p`) | 68 | 30 |
| X of a path (`xatp_x_p`) | 63 | 15 |
| G+ / G- | 22.0 / 22.7 | 10 |
| Z1 | 79 | |
| K | 120 | |

Most of A and X is the substrate and VDD capacitance of the Metal5 islands and of the TopMetal1 that
joins the top plates. X also runs about 0.2 mm (up its lane to the leaf channel and back down to
the X switches), which is the weak point of this floorplan. The coupling of any phase line to G is
below 0.1 fF, and to X below 1 fF.

The extracted netlist is flat inside `ormvel_core`, so the inner nets that `benches/held.inc` probes
are named `xatp_a_p`, `xatp_x_p`, `xatp_a_q`, `xatp_x_q` and the same with `xatn`. signoff maps the
deck's `xcore.xatp.a_p` onto `xcore.xatp_a_p` itself, so the probes work unchanged.

## Failures met

| failure | cause | fix |
|---|---|---|
| M1.d, 84 errors | Metal1 pads under Via1 and on the gate contacts were 0.21 x 0.29 um, under the 0.09 um2 minimum | pads widened to 0.32 um |
| LU.a, 8 errors | 12 um fingers of the output PMOS put P+ more than 20 um from the ntap above the row | a second tie strip below every row |
| V2.a, V2.b and M2.b | tie straps landed on or beside the straps of the devices | no tie strap within 0.8 um of a device strap |
| M4.b and LVS opens on the minus attenuator | the mirrored leaf was flipped about the x axis and stood upside down | mirrored about the y axis (rotation 180 with mirror) |
| Gat.b, Gat.e and an open gate, with the g switches at 0.15 um in a trial netlist | the PCell draws a narrow device with a dog-bone active area and a shorter poly end, which the gate bar missed | the bar starts from the finger's own end, and the gate contact moves down for fingers under 0.47 um |
| a failed table check left make thinking the GDS was built | `SystemExit` under `klayout -zz -r` returns 0 | the script raises `ValueError`, which returns 1 |
| V3.c1, 12 errors, when the switch block got its VSS guard spines | a guard spine's Via3 landed on VSS tracks that had no device strap and so were drawn only as a stub at the first VSS spine | a track reaches every guard spine that lands on it |
| floating shield in the A switch block | VSS was only a bulk there, so its spine never reached the VSS port and the rows' VSS tracks floated | the bulk counts as a use, so the spine is exported |

### Coupling onto A and X

The settle bench on the extracted core showed edge excursions of about 6 mV at OUT against 0.4 mV
on the schematic. During the hold A of the active path floats on about 1.6 pF, and it picked up
the other path's A as the idle path was pre-charged, and the dip of INP. The A wires of P and Q
ran side by side in the leaf channel, in the A switch block and in one gap of the array, as did the
two X wires. The fix is the shielding and separation described under Floorplan.

The table lists the wiring capacitance from `signoff extract signoff/core.toml ormvel_core`
(C only) before and after the change. The xatn figures equal those of xatp.

| coupling | before (fF) | after (fF) |
|---|---|---|
| `xatp_a_p` to `xatp_a_q` | 20.8 | 0.86 |
| `xatp_x_p` to `xatp_x_q` | 16.7 | 2.43 |
| INP to `xatp_a_p` (IN and PRE) | 7.4 | 4.47 |
| INP to `xatp_a_q` (IN and PRE) | 6.4 | 4.99 |
| INP to `xatn_a_p` / `xatn_a_q` (PRE) | 4.0 / 2.4 | 2.07 / 2.68 |
| FB to `xatn_a_p` / `xatn_a_q` (IN) | 3.3 / 4.0 | 2.40 / 2.31 |
| RQB to `xatp_a_p` | 1.5 | 0.10 |
| RQB to `xatp_x_p` | 0.9 | 0.12 |
| G+ to `xatp_x_q` | 1.1 | 0.71 |
| `xatp_x_q` to Z1 | 1.0 | below 0.01 |
| `xatp_a_q` to Z1 | 0.8 | below 0.01 |
| AP to Z1 | 0.56 | 0.05 |

What is left on A from INP and FB sits at the terminals of the switches, where the IN and PRE
strips face the A strips. X of P to X of Q and G to X were not traced further. Z1 crosses the
phase and INP spines of xatp on its way to the input pair, at about 0.05 fF per crossing, so RPB,
RQB and INP, which cross it twice, reach 0.09 to 0.11 fF.

### Coupling onto OUT and the bias lines

With A and X shielded the settle bench still showed about 3 mV at OUT within 8 ns of each falling
edge, too fast to have passed through the loop. The top channel had INP and FB (OUT at the level
above) on neighbouring tracks across the whole core, 92 fF, so each pre-charge dip of the pin
stepped OUT directly. The same channel put FB beside VBN (20 fF) and the phase line RPB beside VCP
(20 fF). Narrow VSS shield tracks now sit between INP and FB, between FB and the bias lines, and
between the bias lines and the phase lines, each tied to every VSS spine that it crosses. After the
change `signoff extract signoff/core.toml ormvel_core` lists no coupling between those nets.

### Z1 and the spines of the switch block

After the shields above, `settle` on the extracted core read `edge_mv` 1.33 mV at tt in fast mode
(`signoff sim`, commit 36a2aae). A scratch run with VSRC at VDD - 0.1 V, saving every node of the
core, traced what remained. Each number below is the largest move within 200 ns of an edge,
against the value 5 ns before it.

- Z1 jumped +0.92 mV 6 ns after each falling edge, and OUT followed with +0.82 mV 20 ns later.
  Z1 crossed every phase spine of xatp at about 0.05 fF each. The complementary lines cancel, but
  the r and g lines have no complement in the attenuator (RPB and RQB crossed twice, about
  0.1 fF each). Within a few nanoseconds Z1 holds only its own 0.15 pF, since Rc stands between
  Cc and K, so 0.1 fF x 1.2 V is 0.8 mV there. Removing the couplings of Z1, Rc and K in a copy of
  the extracted netlist took Z1's jump to 0.08 mV and OUT's to 0.33 mV.
- Z1 now runs on Metal2 under a Metal3 cover of VSS wherever it crosses the attenuator, with gaps
  only at its own landings (`covered_join` in `layout/core.py`). Its couplings to the phase lines
  went from 0.05 to 0.11 fF each to none listed, Z1's jump to 0.21 mV, and `edge_mv` to 0.82 mV.
- OUT then moved by +0.74 mV after the falling edges of one path's periods and +0.33 mV after the
  other's. FB, the IN of the minus attenuator, coupled 4.08 fF to PP and 3.06 fF to AQB, against
  0.16 and 0.12 fF to PQ and APB, and INP (PRE) 6.2 fF to RPB and 5.7 fF to PQB. Removing every
  phase-line coupling in a copy of the netlist left 0.2 mV at every edge. The spines of the switch
  block stood in alphabetical order, so IN ran beside AQB and PP, and PRE beside PQB and RPB, over
  the block's height.
- The phase spines now come first, and VSS guard spines stand between them, IN and PRE. FB's and
  INP's couplings to the phase lines fell to 0.27 fF or less, OUT moved by +0.33 to +0.36 mV at
  every edge, the two paths' period means agreed within 0.005 mV, and `edge_mv` read 0.474 mV at tt
  (`signoff sim`, commit be34975). The core grew by 6 um in width.
