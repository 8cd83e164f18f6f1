# bias

The bias is a beta multiplier in weak inversion. M1 is one NMOS unit (4u/2u) and M2A to M2D are
four more in parallel, with R1 (rppd, 0.5u by 113u, about 58 kohm) in their common source. With
K = 4 the core current is n Vt ln(K)/R1, and we size R1 for about 1 uA a branch at tt. The drop
across R1 is 61 mV there, a little above n Vt ln 4 because M2 sits on R1 and is not quite in weak
inversion. The PMOS pair M3 and M4 closes the loop. The core current never changes with the mode,
so a FAST change cannot stop it.

The outputs are voltages that the amplifier stages copy (table below). Four PMOS units of 1u/2u, each a quarter of M4, feed the VBN diode M13 (2u/2u). M12A is
on in fast and low-power mode, and M12B to M12D take their source through M11, which the local
inverter M9 and M10 turns on in fast mode. IU is therefore 4:1 by unit count.

Micro-power mode adds a third step. M12M1 to M12M4 are four unit cells stacked in series, a quarter
of M12A, and MICRO moves the gate of M12A to VDD and connects the stack's gate to pgate instead.
The gates are switched (M22 to M27, with the local inverter M20 and M21) rather than the sources,
so no switch drop enters IU in fast or low-power mode, and IU there is what it was before the
step was added. The core current does not change with MICRO either, so a mode change never
restarts the core. M14 copies IU from VBN into the VBP diode
M15 (4u/2u), and M18 and M19 hold M14's drain at VBN (see the failures below).

VCP comes from the narrow diode M16 (0.3u/0.5u) in series with R2 (rppd, 0.5u by 20u, about
10 kohm), fed by M17, which copies IU from VBN. VCP therefore follows the cascodes' own Vsg when the
mode changes. It sits 0.575 V under VDD in fast mode and 0.465 V in low-power mode at tt, which puts
the input stage's fold nodes 0.20 V and 0.15 V under VDD. VCP thereby splits the headroom at the top
of the input range between the pair and the fold sources. Neither keeps 50 mV at every corner, and at
ff_hot the pair leaves saturation with its gates 33 mV under VDD (amplifier note, Operating point).

The start-up device is M8, which pulls pgate down while the node kick is high. Two long PMOS diodes
(M5, M6, 0.15u/20u) pull kick up and M7, driven from ngate, holds it low once the core runs. M8
then carries under 0.5 nA. The pull-up draws 4 nA at ss_cold, 20 nA at tt and 48 nA at ff_hot, under
1% of the block, and it is the only current of the block that does not scale with the core.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| FASTS | in | mode, VDD for fast, 0 for low-power or micro-power |
| MICRO | in | VDD for micro-power mode; never high with FASTS |
| VBN | out | gate and drain of the 2u/2u NMOS diode carrying IU (1 uA fast, 0.25 uA low-power, about 0.07 uA micro-power) |
| VBP | out | gate and drain of the 4u/2u PMOS diode carrying IU |
| VCP | out | gate of the 4u/0.5u PMOS cascodes stacked on VBP sources |

## Operating point

The currents below come from a scratch operating point of the block alone, with nothing on its
outputs, on the netlisted schematic (working tree of commit 06763da, 26 December 2026). The supply
column is the block's whole current, and the startup bench's `i_core_ua` reads the same.

| corner | core (uA) | IU fast / low-power (uA) | VCP branch fast / low-power (uA) | supply fast / low-power (uA) |
|---|---|---|---|---|
| tt | 1.08 | 1.00 / 0.269 | 1.19 / 0.374 | 5.36 / 3.08 |
| ss_cold | 0.81 | 0.740 / 0.198 | 0.815 / 0.249 | 3.90 / 2.25 |
| ff_hot | 1.50 | 1.39 / 0.375 | 1.72 / 0.558 | 7.53 / 4.33 |

M17 carries more than IU because its drain, VCP, sits far above VBN (see the VBP failure below).
The saturation margins are measured with the real loads, in the buffer's operating point, by
`make oppoint`, and the amplifier note keeps the table. There the block's own output devices (M12A
to M12D, M14, M17, M19) keep 57 mV or more at every corner in both modes, the least being M14 at
ff_hot in low-power mode. The fold sources, which copy VBP, keep 24 to 74 mV and the cascodes on VCP
440 mV or more. The margins that this section gave before were taken on the first VCP branch, with
one fold source and its cascode as load and the cascode's drain at 0.55 V, and no longer hold.

IU runs from -26% to +39% of its typical value. This is the usual spread of a constant-gm bias,
PTAT over R, with the rppd corner on top. The current into VBP matches IU within 2% at every corner.

A FASTS edge moves the core current by up to +15% and -20% through the gate capacitance of
M12B to M12D. It is back within 2% after 70 ns, and IU settles within 90 ns.

## Start-up bench

`benches/startup.sp` holds two copies. Copy 1 is on a 10 us supply ramp and copy 2 is at full
supply, released at t = 0 from the zero-current state. The core current is read as each copy's
supply current, and the reference is copy 1's mean over 35 us to 40 us. The deck stops with an
error if that is under half the design value it holds (5.4 uA fast, 3.9 uA low-power, the latter
still from the first VCP branch) or if copy 2 did not begin near zero current. The times are from
the start of the run, so copy 1's includes the ramp. The figures below come from
`signoff sim signoff/ormvel.toml startup` on the schematic, on the working tree of commit 06763da.

| corner | fast | t_bias_us | i_core_ua | iu_na | t_ramp_us | t_zero_us |
|---|---|---|---|---|---|---|
| tt | 1 | 8.32 | 5.36 | 1002 | 8.32 | 0.33 |
| tt | 0 | 8.10 | 3.08 | 269 | 8.10 | 0.88 |
| ss_cold | 1 | 8.59 | 3.90 | 740 | 8.59 | 1.33 |
| ss_cold | 0 | 8.26 | 2.25 | 198 | 8.26 | 2.37 |
| ff_hot | 1 | 8.01 | 7.53 | 1390 | 8.01 | 0.16 |
| ff_hot | 0 | 7.80 | 4.33 | 375 | 7.80 | 0.39 |

Copy 1 reaches 90% before its ramp ends, at a supply of about 1 V. Copy 2 is within 5 us at every
corner. The bench was also run at two crossings, ff at 70 C with 1.08 V and ss at 0 C with 1.32 V.
Each gave t_bias_us between 8.1 and 8.5 in both modes.

With M8 removed, copy 2 stays off for the whole run at ss_cold and the figure reads 40 us, so the
row fails. At tt and ff_hot the core starts by itself from leakage, in 5.4 us and 0.47 us, because
with K = 4 the zero-current state is unstable in weak inversion. A planted start-up fault is
therefore caught at ss_cold only.

## Failures met

**VBP current 25% high.** M14 first drove VBP directly. Its drain then sat near 0.75 V, against
0.28 V on the diode M13, and the DIBL of a 2u/2u device in weak inversion put 1.26 uA into M15 for
an IU of 1.01 uA (45% high in low-power mode). M18, a diode stacked on M13 and carrying IU, now
biases the NMOS cascode M19, which holds M14's drain at VBN. The error is under 1%. Note that an
NMOS of the amplifier on VBN with a high drain carries more than IU for the same reason.

**VCP too close to the source device.** With M16 a full copy of the cascode (4u/0.5u) and R2 at
about 175 kohm, the source device had only 32 mV above saturation at ss_cold and 63 mV at tt.
A narrower M16 adds a Vsg difference that spreads less over the corners than the drop across R2.
At 0.3u with R2 at 240u the worst margin is 126 mV (ss_cold, fast).

**Start-up pull-up current.** A single gate-grounded 0.15u/20u PMOS drew 288 nA once the core ran,
5% of the block. Two diode-connected devices in series draw 20 nA at tt.

**Bench started copy 2 without a start-up device.** The first deck used uic with .ic on the core
nodes only. Every other node then began at 0 V under a full supply, and their charging coupled
into ngate and started the core in 0.42 us at tt even with M8 removed. The .ic is now applied
without uic, so the operating point is solved with the core gates held and every other node
consistent with them.

**Late time at ss, 0 C, 1.32 V.** In low-power mode copy 2 read 9.99 us because trapezoidal
ringing after the release held some samples under the threshold until the ramp's breakpoint. The
deck uses Gear integration, as the project's simulator options already do.

**Check against a vector that was gone.** `linearize` makes a new plot, and the design current
computed before it was no longer there, so the half-current check gave only a warning. The deck
now computes it after `linearize`.

**VCP too low for the input pair.** The first VCP branch ran at the fixed core current through
124 kohm and put VCP 0.745 V under VDD at tt. The fold nodes then sat at 0.85 V, and with the pair's
gates near VDD - 33 mV (input at VDD - 0.1 V) the pair had almost no drain-source voltage. The buffer
output fell 13 mV short at tt in fast mode and 100 mV short in low-power mode. A sweep of VCP against
the follower error at both ends of the input range, all three corners and both modes, showed a usable
window of 0.45 V to 0.6 V under VDD, narrowest at ff_hot in low-power mode. We now feed M16 from a
VBN copy (M17) so that VCP drops with the mode as the cascodes' Vsg does, and cut R2 to 20 um. With
the longer input pair (see the amplifier note) the error at 0.1 V and VDD - 0.1 V is then 2.4 mV at
most over the three corners and both modes.

**Bias lines kicked by the phase driver.** The phase driver's hold sink runs on VBN, and each
falling CLK edge pulled VBN down by 12 mV and VCP by 13 mV through gate and wiring capacitance. The
fold currents moved with them and OUT dipped 4.5 mV at every falling edge in fast mode at tt, about
twice the ripple row (scratch run of the whole buffer, not kept). Each output now carries a 1 pF
cap_cmim bypass (VBN to VSS, VBP and VCP to VDD). In the CI sign-off run of commit 7939efc the
excursion of OUT around the falling edges (`ripple`, `precharge_glitch_mv`) is 0.66 mV to 0.96 mV
over the 30 samples at tt.

## Open items

- VCP splits the headroom at the top of the input range between the pair and the fold sources, and
  neither keeps 50 mV at every corner. The amplifier note gives the margins, three attempts to widen
  them and what the shortfall costs.
- M16 is small (0.3u/0.5u), so its mismatch moves VCP by several millivolts. No mismatch run has
  been made on the block.
