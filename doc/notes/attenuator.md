# Attenuator and phase driver

## Attenuator

Each path of `ormvel_scba` holds C1 (one 1.5 pF `cap_cmim` unit, 31.6 um square) from A to X and C2
(two separate units) from X to VDD. The top plate of every unit is on X. The bottom plates and their
substrate load then sit on A and VDD, which are driven.

| switch | device | reason |
|---|---|---|
| A to VDD (r) | PMOS 2u/0.13u | A only has to reach VDD within the first half period |
| X to VDD (r) | PMOS 1u/0.3u | longer L to cut the off-state leakage while the path is active |
| A to PRE (p) | transmission gate, 4u N and 4u P | the pre-charge has the whole second half period to settle |
| A to IN (a) | transmission gate, 6u N and 6u P | keeps the pole at A near 23 MHz at ss_cold, mid-rail |
| X to G (g) | PMOS 0.3u/0.13u | X stays above 2VDD/3, and G is only the pair gate; small, because its turn-off charge lands on G while G floats |

The schematic carries no wire loads, since the drawn core is extracted (layout note).

The charge on X is fixed when reset ends, and at that time A and X both sit at VDD. What the reset
switches leave on X therefore does not depend on the signal. Charge that the p and a switches leave on A
does not matter either, because A is driven again before the path is used and X follows A exactly by
charge conservation. Only the g switch takes signal-dependent channel charge from X, and with 0.3 um2 of
gate against 4.5 pF it is below 0.1 mV. We therefore left out dummy switches on X.

## Phase driver

`ormvel_phase` is built from its own `sg13_lv` gates. CLK passes through a chain of long-L inverters.
A latch takes D about 2 ns after the rising CLK edge and holds it while the clock is low, so D never
changes while the phases are being decoded. Reset is decoded from a tap two stages later. Each path
then has four request gates with interlocks:

- r and p each wait until the other two phases of their path have been off for a delay.
- a waits for r and p, and stays closed until g has opened.
- g waits until a has been requested for one longer delay and until the other path's g is off.

The hold comes from a node loaded with 63 fF of `cap_cmim`. It is precharged while the latched clock
is high and discharged after the falling edge by one NMOS sink on VBN (w=2u l=2u, which carries IU).
While the node is above the threshold of the inverter that senses it, the active path's a is forced
open. The delay scales with 1/IU and is about 3.5 times longer in low-power mode.

## Results

`benches/phase_timing.sp` drives both attenuators of the buffer from the driver, with D made by the
kit's `sg13g2_dfrbp_1`, VBN from the bias block, each G loaded by a copy of the input stage, and IN of
the minus attenuator driven through 1 kohm with 2 pF as the pin is. Times are taken at VDD/2 on the
phase lines. A switch counts as closed when either of its gate lines has crossed. The figures come
from `signoff sim signoff/ormvel.toml phase_timing` on the working tree of 26 December 2026 after
commit f31d244 (step limit a two-hundredth of the period):

| corner | mode | g/g gap (ns) | r, p, a gap (ns) | a to g (ns) | g to a (ns) | t_h (ns) | a open before p (ns) | CLK to D (ns) | CLK to first phase (ns) | D margin (ns) | driver (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 4.965 | 1.89 | 2.96 | 0.777 | 40.56 | 2.605 | 0.246 | 2.377 | 2.132 | 1.80 |
| ss_cold | fast | 6.257 | 2.488 | 3.595 | 1.036 | 56.67 | 3.265 | 0.393 | 2.961 | 2.568 | 1.38 |
| ff_hot | fast | 4.534 | 1.655 | 2.811 | 0.671 | 28.75 | 2.386 | 0.172 | 2.149 | 1.98 | 2.72 |
| tt | low-power | 4.96 | 1.89 | 2.96 | 0.77 | 131.4 | 2.61 | 0.25 | 2.38 | 2.13 | 0.24 |
| ss_cold | low-power | 6.27 | 2.48 | 3.6 | 1.04 | 186.6 | 3.25 | 0.39 | 2.97 | 2.58 | 0.15 |
| ff_hot | low-power | 4.54 | 1.66 | 2.81 | 0.67 | 90.0 | 2.39 | 0.17 | 2.15 | 1.98 | 0.52 |

Lines that must stay still at an edge (r of the incoming path, p of the outgoing one) move by 4.4 mV at
most (`quiet_mv`). The driver stays well inside its 5 uA and 1 uA budgets. The shortest hold is at
ff_hot in fast mode, 28.75 ns against the 25 ns of `phase_hold`; an earlier table here gave 38.4 ns
there, from a bench whose VBN came from a diode fed with IU rather than from the bias block.

`benches/scba_check.sp` runs three attenuators at once, with IN at 0.1 V, VDD/2 and VDD - 0.1 V, each
through 1 kohm with 2 pF at the pin, each G driving a copy of the input stage, and the bias block
biasing the phase driver and the input stages. The error is the mean of G over a whole period of
each path against IN/3 + 2VDD/3. At tt (plain ngspice on the working tree of 26 December 2026 after
commit cb63ed0):

| mode | error at 0.1 V (mV) | at VDD/2 (mV) | at VDD - 0.1 V (mV) | ratio error (%) | offset (mV) | nonlinear (mV) | hold step, peak to peak (mV) | droop (mV) |
|---|---|---|---|---|---|---|---|---|
| fast | 0.337 | 0.345 | 0.338 | -0.0003 | 0.338 | 0.007 | 0.96 | 0.005 |
| low-power | 0.398 | 0.369 | 0.332 | 0.020 | 0.326 | 0.004 | 1.00 | 0.002 |

With 20 fF on G the same bench had read a ratio error of 0.38% (1.40 mV at 0.1 V, 0.13 mV at
VDD - 0.1 V, at tt in fast mode). The pair's gates load X and G far more than 20 fF, and they move
with G, so the ratio error is gone and a common offset of about 0.34 mV is left, the same in both
attenuators. Scratch runs at ss_cold and ff_hot with the new load read 0.23 to 0.54 mV in fast mode
and up to 1.09 mV in low-power mode at ff_hot, where the droop is 0.58 mV, partly the pair's gate
leakage; those two corners were not tabulated.

Without mismatch, path Q gave the same G as path P to the printed digit in the tt runs above, and A
and X of the idle path were at VDD when its reset ended (`reset_left_mv` 0). The bench with 20 fF on
G had shown both at every corner.

The hold leaves a step of about 1 mV peak to peak on G for t_h, since A floats and takes the
channel charge of the opening a switch. It has the same sign and size in both attenuators.

With `mos_tt_mismatch` and `cap_typ_mismatch` (seeds 11 to 14, fast mode) the P/Q step at G was
0.25 mV at most at IN = 0.1 V. That agrees with the 0.1 mV sigma that one unit against two separate
units gives at that level.

## Design failures

- The operating point of `phase_timing` failed at ss_cold and ff_hot with "timestep too small" and NaN
  nodes, and converged at tt by chance. X of every path has no DC path in `.op`. A shunt of 1e12 ohm
  to every node fixes it there. In `scba_check` 1e13 ohm still failed and 1e12 ohm would drain X by
  about 1 mV over a low-power period, so that deck starts from zero with a supply ramp and `uic`.
- The first interlock delays (L=1u) gave only 1.3 ns of floating G and 0.4 ns from a to g at tt. We
  lengthened the delay inverters to L=2u and the a-to-g delay to L=4u.
- The first measurement code started its minima at 1 s, so a run whose measures failed printed 1e9 ns
  and would have passed. Every figure now starts at a failing value, including the P/Q step.
- Half-size dummy transmission gates on A, driven in antiphase, raised the hold step on G from 1.2 mV to
  2.3 mV at tt, since the channel charge does not split evenly between A and the pin. We took them out.

- The g switch of 1u/0.3u lifted G by 41 mV at tt and 48 mV at ff_hot during the 4.5 ns in which G
  floats at each rising edge, which took the pair out of saturation near the top of the range
  (amplifier note). At 0.3u/0.13u, with the larger pair, the step is 3.2 and 3.5 mV.
- The hold sink of the phase driver has its gate on VBN, and its drain jumps when the ramp switch
  closes at every falling edge. Through Cgd it kicked VBN by 1.9 mV, which reached OUT as a 2 mV dip.
  The sink's gate now sits behind a 0.15u/10u NMOS channel (about 0.5 Mohm) and 1 pF of cap_cmim.
  The hold time is set by DC and did not move.

## Open points

- The mismatch runs above are four samples of a scratch run. The ripple row runs on the whole buffer.
- Leakage drains X by up to 0.4 mV over a low-power period at ff_hot. It is common to both attenuators.
