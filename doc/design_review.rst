Design review
=============

The plan was read by reviewers who had no part in it and worked concrete cases through it by hand.
Each fault below was shown with a failing case and fixed in the plan before design work began. A
second reading of the plan added the case under "Second review". The last column names what covers
each fix in this project. Figures quoted here come from the runs named under "Figures at typical".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pre-charge from INP kicks the pin through its 1 kohm source, and the active path of the plus
       attenuator carries the dip to OUT every period, so OUT never stays inside 2 mV (fast mode, tt,
       step to 0.1 V).
     - high
     - The active path's a opens for t_h (about 40 ns in fast mode) around each pre-charge, so X
       keeps its charge and G holds.
     - ``settle`` at every corner; ``ripple`` prints ``precharge_glitch_mv`` (OUT) and ``pin_dip_mv``
       (pin) around the falling edges; row ``phase_hold`` on ``phase_timing.th_ns``.
   * - 2
     - Ramp, follow and settle errors taken against the pin read the pre-charge dips (0.1 V to
       0.25 V), so the tracking row fails however good the buffer.
     - high
     - Every error is taken against VSRC, the source ahead of the 1 kohm.
     - ``ramp``, ``follow``, ``settle`` and ``offset`` decks, which only read VSRC and OUT.
   * - 3
     - The output stage's quiescent current does not follow FAST, so low-power mode draws 54 uA
       against 35 uA.
     - high
     - FASTS switches the replica resistor and R1 + R2 together by about four times.
     - ``supply`` at tt in both modes (rows ``idd_fast``, ``idd_lp``).
   * - 4
     - The ripple budget counted two attenuator paths instead of four; with 0.5 pF units all 30
       samples pass with about 25% odds.
     - high
     - 1.5 pF units; the figure is the P/Q step itself.
     - ``ripple`` with 30 fixed-seed samples.
   * - 5
     - With the clock held, leakage outweighs a 1e15 ohm charge resistor, X sits near VDD, the loop
       has no DC path and the margin figure is meaningless.
     - high
     - Each X is driven through a noiseless 1 Mohm from a VCVS of its own path's charge value; the
       deck prints OUT - VSRC at the operating point and fails above 20 mV.
     - ``loop`` and ``noise`` (``benches/held.inc``), figure ``op_error_mv``.
   * - 6
     - A held clock leaves ctrl's flip-flops bistable in ``.op``, so FASTS can read the wrong mode
       or D can sit mid-supply.
     - medium
     - The ``.ac`` and ``.noise`` decks leave ctrl out, tie CLK and D of the phase driver and drive
       FASTS from the deck; the bias current is printed.
     - ``loop`` and ``noise``, figure ``iu_ua``. CLK is held high: the phase driver's own D latch
       is transparent then, so its state is defined too.
   * - 7
     - Output devices sized only for on-resistance run in triode near the rails, the crossover falls
       to about 0.15 MHz and the bottom step settles in 2.5 us to 3 us.
     - high
     - Each output device stays saturated with 60 uA at 0.1 V from its rail; loop gain and margin
       are taken at three output levels.
     - ``loop`` prints margin, crossover and gain at 0.1 V, VDD/2 and VDD - 0.1 V; ``settle``
       steps at both rails.
   * - 8
     - The crossover moves about 3:1 over the corners, and non-dominant nodes at 5 MHz leave 47
       degrees at ff_hot.
     - high
     - Non-dominant nodes above 10 MHz; margin budgeted at ff_hot; Rc well above 1/gm2 of the
       low-power gain stage.
     - ``loop`` at every corner in both modes (row ``phase_margin``).
   * - 9
     - The start-up figure passes a bias that never starts, because the zero-current copy is already
       at 90% of its own final value.
     - high
     - The reference is the ramped copy's settled current; the measure fails if that is under half
       the design current, and both copies are timed against it.
     - ``startup`` at every corner; the planted fault ``bias_no_startup`` (start-up device left
       out) must fail it.
   * - 10
     - The reset decode races the divider at every rising edge, pulling the incoming path's A
       toward VDD just before it connects.
     - medium
     - The phases decode a copy of CLK delayed beyond D's clock-to-output time; r, p and a of a
       path never overlap.
     - ``phase_timing`` at every corner in both modes (rows ``phase_d_margin``,
       ``phase_rpa_gap``, ``phase_gg_gap``).
   * - 11
     - Benches share no results, so the model bench has no transistor figure to compare with, and a
       model fitted at mid-rail misses the near-rail step.
     - medium
     - The model bench runs its own transistor steps; the model's bandwidth is fitted at the step's
       output levels.
     - ``model_settle`` at every corner: ``model/bench.py`` fits GBW and gain at 0.1 V and 0.3 V
       and runs settle's 0.1 V to 0.3 V pair on the transistors itself.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The ripple figure as planned averages whole P and Q periods. With a 133 ns loop time
       constant and 500 ns periods, a 4.0 mV P/Q difference reads 1.97 mV, half of the 3.8 mV
       that OUT really moves at half the clock.
     - high
     - ``OUT(t) - OUT(t + T)`` is averaged point by point over eight P/Q pairs and the largest
       magnitude within the period is reported. Disturbances common to both paths still cancel.
     - ``benches/waveform.py`` (``pq_ripple``) behind ``ripple.pp_mv``; the test
       ``test_ripple_keeps_the_full_exponential_step`` checks the 3.8 mV case.

Review of the corners, layout and sign-off time
-----------------------------------------------

A reading of the plan for corners, layout, model and logic after the first whole-circuit run, and a
run at ff_hot, gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - G floats for 4.5 ns between the two paths' g phases with only the pair's gates on it. At
       ff_hot in fast mode with VSRC at VDD - 0.1 V the outgoing PMOS switch lifts both G by 48 mV,
       above the supply, the pair leaves saturation and ``settle_fast`` reads 3.64 us.
     - high
     - The g switch is 0.3u/0.13u (from 1u/0.3u) and the pair's gates are four times larger, so G
       steps by 3.5 mV. A second cause showed once the first was gone: the phase driver's hold sink
       kicked VBN at every falling edge, and its gate now sits behind a 0.5 Mohm channel and 1 pF.
       Wiring of the drawn core coupled the two paths' A and X wires, which a third change of the
       layout mends (layout note). Two more layout changes took ``edge_mv`` at tt from 1.33 to
       0.47 mV: Z1 runs on Metal2 under a VSS cover where it crosses the attenuator's phase
       spines, and VSS guard spines keep the phase spines of the switch block from IN and PRE.
     - ``settle`` at every corner, figure ``edge_mv``; the amplifier note gives G and OUT per edge
       before and after.
   * - 14
     - A settle figure set by the last clock-edge excursion jumps in whole clock periods, so a
       smooth model cannot match it.
     - medium
     - The per-edge excursion is driven well under the 2 mV band (fault 13).
     - ``settle`` prints ``edge_mv``, the largest move of OUT about its final value over the last
       two periods of each level; the model bench measures transistors and model with settle's
       function (``model_settle``).
   * - 15
     - The core's row in its own analog configuration cannot run, because the loop deck needs the
       bias and phase driver, which a configuration listing only the core does not supply.
     - high
     - ``benches/held.inc`` includes both netlists itself.
     - ``signoff/core.toml``, row ``phase_margin`` on the extracted core.
   * - 16
     - Drawing only the leaves leaves G's wiring estimated, and G is the node of fault 13.
     - high
     - The whole core is one drawn cell with its wiring, listed in place of its four leaves.
     - DRC, LVS and extraction in ``signoff/core.toml``; ``follower_error``, ``phase_margin``,
       ``settle_fast`` and ``settle_lp`` run on the extracted core in ``signoff/ormvel.toml``.
   * - 17
     - A circuit fault in a drawn block's schematic changes nothing that is simulated.
     - medium
     - The circuit fault is aimed at the bias, which stays schematic.
     - ``[[fault]]`` ``bias_no_startup`` fails ``startup`` (at ss_cold the bias never starts
       without its start-up device), and ``bias_reference_width`` moves the model's fitted GBW
       from 2.5 to 14.5 MHz (model note). It failed ``phase_margin`` until the nested
       compensation; since then the margin holds 61.1 deg with the fault (clean-clone run of
       commit 402af2e), so that entry is a listed miss in ``signoff/pending`` and
       ``bias_reference_width_model`` (finding 26) catches the patch.
   * - 18
     - The sign-off time does not close: about 18,700 CPU seconds before the core, faults, model and
       flow, close to three hours on a 2-core machine.
     - high
     - Runs cut to what each measure needs, the longest benches first, both configurations side
       by side. reltol=1e-3 stopped 4 of 123 runs in a whole sign-off, so reltol stays at 1e-4 and
       trtol=50 widens the truncation-error bound alone (70 stopped two crossing runs, 100 a settle
       run), with KLU and with extra breakpoints for 2 ns after each clock edge. The warm-up waits
       12 fast periods (10 for offset and supply, 14 for ripple) and 4 low-power ones. The
       clean-clone run of commit ec04b03 took 26 min 51 s with 9,815 s of user CPU. READY's three
       flip-flops then raised a whole-buffer run's CPU by 37%, and the segmented clock edges had
       since cured the stops, so the decks whose figure moved by under 2% of its limit in a
       measured pair went to reltol=1e-3 (ripple, offset, follow, ramp, swing, thd, the model
       bench's steps; settle in low-power mode only). Two runs with VSRC at 0 V still stopped,
       so ramp and swing add trtol=30 in fast mode. The clean-clone run of commit 99f94d9, with
       the model bench, the flow, the logic bench and three faults in, took 26 min 3 s with
       9,540 s of user CPU and 28 s of system CPU.
     - CPU and wall time of ``.ci/run`` in the README and the closing note; the benches note,
       section "Run time".

Figures at typical
------------------

The figures below show the fixes of faults 1, 5, 7, 9 and 10 at work at tt. They come from the
logs of the CI sign-off run of commit 7939efc, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 44 25 25

   * - Fault
     - Figure
     - Fast mode
     - Low-power mode
   * - 1
     - Peak OUT excursion around the falling CLK edges (pre-charge), 30 samples, VSRC at 0.1 V
     - 0.66 mV to 0.96 mV
     - not run (fast mode only)
   * - 1
     - Peak dip at the INP pin in the same runs, which the hold keeps off OUT
     - 374 mV to 380 mV
     - not run (fast mode only)
   * - 1
     - Worst settling time of the six 0.2 V steps
     - 0.64 us
     - 2.35 us
   * - 5
     - OUT - VSRC at the operating point of the loop bench, OUT at 0.1 V, VDD/2 and VDD - 0.1 V
     - -0.93, -1.22, -1.41 mV
     - -0.76, -1.10, -1.26 mV
   * - 7
     - Phase margin at the same three output levels
     - 90.5, 79.5, 79.6 deg
     - 89.1, 79.1, 70.7 deg
   * - 7
     - Crossover at the same three output levels
     - 1.38, 2.18, 2.45 MHz
     - 0.37, 0.44, 0.65 MHz
   * - 9
     - Bias at 90% of the ramped copy's settled current: ramped copy, zero-current copy
     - 8.32 us, 0.33 us
     - 8.10 us, 0.88 us
   * - 9
     - Settled core current of the ramped copy (the deck fails under half of 5.4 uA in fast mode
       and 3.9 uA in low-power mode), and IU
     - 5.36 uA, 1.00 uA
     - 3.08 uA, 0.27 uA
   * - 10
     - Rising CLK to D, rising CLK to the first phase, and the margin between them
     - 0.24, 2.37, 2.13 ns
     - 0.24, 2.37, 2.13 ns

Review of the built specification
----------------------------------

The landed design was read again, circuits and benches, layout, and model, logic and sign-off
set-up, and its sign-off was rerun on a clean clone. Findings 19 to 27 concern the built design;
28 and 29 concern the plan for micro-power mode, and 30 the datasheet. The runs named in the last
column are described in the notes; the sign-off figures are those of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The model bench compared the model's slower step with the transistors' slower step. At
       ff_hot the model's up step settled in 0.386 us against the transistors' 0.694 us, and the
       row read 8.53% because the model's down step met the transistors' up step.
     - high
     - Each model step is measured against the same transistor step in Verilator and Icarus, and
       the worst of these is the figure. Probed waveforms showed the slow tail to be the path
       change at the rising edge (the incoming X shares charge with the pair's gates, and OUT is
       kicked by the minus attenuator's pre-charged A), not the hold alone. The model gained that
       carried charge, the kick, the hold from the phase driver at the corner, and a loop of pole,
       zero and pole pair fitted by least squares, all from block runs, and fitted low-power
       parameters (model note).
     - ``model_settle`` at every corner; ``settle_err_lp_pct`` printed beside it;
       ``tests/test_model_bench.py``.
   * - 20
     - ``waveform.settling_times`` returned the window length for a step that never settled, so a
       model and a circuit that both failed read 0%.
     - high
     - A step that does not settle before the two periods that give its final value raises an
       error. In the model bench an unsettled transistor step sets the figure to 100%.
     - ``tests/test_waveform.py``, ``tests/test_model_bench.py``; the ``settle`` post script fails
       on such a step.
   * - 21
     - The logic bench took READY's length from the design, so a shorter count passed; unknowns
       were counted only after RST_N rose; the netlist build skipped the reference.
     - high
     - The bench keeps its own count (the datasheet's six periods), counts unknowns from the first
       clock edge in reset, and the netlist build runs the model and the same reference as the RTL
       builds. Figures are read from logs by one tested script.
     - ``logic_bench``, ``logic_reset``; faults ``ctrl_single_stage_sync`` and
       ``ctrl_short_count``; ``tests/test_logic_figures.py``, ``tests/test_flow_figures.py``.
   * - 22
     - READY could rise before OUT had settled: at ss_cold with RST_N released 1 us after VDD, OUT
       needed 8.94 periods after FASTS rose and READY rose after 7.
     - high
     - A bias-good detector (``ormvel_bias_good``) sets a PMOS copy of the bias current from VBP
       against a smaller NMOS copy from VBN, so its output rises once VBP has nearly settled. ctrl
       synchronises it and holds the count at zero until it is high. The count was six periods,
       2.56 more than OUT needed at ss_cold, and is seven since micro-power mode, whose change
       back to fast mode left 1.99 periods with six (ctrl note).
     - Rows ``ready`` and ``ready_margin`` on ``benches/ready.sp`` at every corner (ctrl note).
   * - 23
     - Saturation margins of the input stage were not measured after VCP moved. With OUT at
       VDD - 0.1 V the pair had -41 mV (ff_hot, fast) and the fold sources 25 to 30 mV at ss_cold in
       low-power mode.
     - medium
     - A table of vds - vdss of every amplifier device at three levels, every corner and both
       modes. The pair and the fold sources share 33 mV + Vgs1 less two saturation voltages, and
       PSP's vdss does not fall below about 116 mV, so at the top of the range they cannot both
       keep 50 mV. Three attempts (VCP moved, pair 4u/16u, pair 2u/32u) are recorded; none was
       kept. The triode pair costs about 1 mV of follower error at ff_hot.
     - ``make oppoint``; amplifier note, sections Operating point and Attempts. Left open in the
       pending list.
   * - 24
     - The layout note claimed common-centroid matching and equal G wires that the GDS does not
       draw; the README named loop levels, fault counts and figures that no run made.
     - medium
     - The notes and README say what is drawn and run. The pair, fold sources and mirror are
       drawn A A B B (centroids 19.36, 12.60 and 15.36 um apart). The table scripts fail on a row
       without values, and deck comments give the action and reason, with the history in the
       benches note.
     - Layout note; README; ``tests/test_doc_tables.py``. The redraw is in the pending list.
   * - 25
     - ``phase_timing.sp`` and ``scba_check.sp`` loaded G with 20 fF and drove IN of the minus
       attenuator from an ideal source.
     - low
     - G drives a copy of the input stage biased from the bias block, and IN is driven through
       1 kohm with 2 pF.
     - ``phase_gg_gap``, ``phase_rpa_gap``, ``phase_d_margin``, ``phase_hold``; attenuator note.
   * - 26
     - The model's circuit fault moved a model figure only in a scratch run.
     - medium
     - The bias slip (VBN reference diode 0.5 um wide) is also the ``[[fault]]``
       ``bias_reference_width_model`` on ``model_settle``: its fast step never settles, and the
       bench reads 100%.
     - The faults check of ``signoff/ormvel.toml``.
   * - 27
     - The core's floorplan is one row, 995 um by 189 um, with devices filling about a quarter of
       it, and INP, FB and the phase lines run its whole length.
     - medium
     - Not done here: the core is redrawn after micro-power mode.
     - Pending list.
   * - 28
     - The sign-off budget for a third mode did not close at 10,000 CPU seconds.
     - high
     - The budget is counted in units of the CPU reference run, 450 before the third mode. ctrl
       runs in Icarus in the long benches, where ngspice's trtol had to be kept with ``xtrtol``.
       Clock edges of one ramp and of five segments each stopped runs of a clean-clone sign-off
       and were taken out (benches note).
       Each micro-power run was priced from a measured run before it went in, and the long
       transients of micro-power mode run in CI at the corner that binds them in low-power mode,
       with every corner in ``make micro-power``.
     - CPU of ``.ci/run`` in units in the README and each closing note, with the table of
       micro-power runs in the benches note. The budget stays in the pending list while a
       clean-clone run exceeds it.
   * - 29
     - A SLOW pin that switched the bias itself would alter fast mode.
     - high
     - ctrl synchronises SLOW in two stages and registers MICRO (SLOW and not FAST) at the same
       edge as FASTS. The bias and the output stage see only FASTS and MICRO, and READY restarts
       when the pair changes, so a SLOW change in fast mode leaves READY high.
     - ``logic_bench`` (MICRO checked low whenever FASTS is high and whenever FAST was high at the
       last two edges, SLOW toggled in fast mode with READY held); ``ready`` and
       ``ready_margin_micro`` with SLOW high throughout, fast mode included; ctrl note.
   * - 30
     - READY rose early after a slow ramp or dip. Steps slewing at a rising edge settled late. The
       follow deck read the pin current low.
     - medium
     - Datasheet gives the reset and settling conditions and the pre-charge estimate.
     - No bench.
