Design review
=============

The plan was reviewed before any circuit was designed, and the findings below were fixed in it. A
second reading of the plan added three cases, and the change of divider scheme made during the first
cut got its own pass. Each row names the run or test that covers the finding. A finding with no run
yet, or one whose run still misses, is open and stands in ``signoff/pending`` where it bears on a row.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A first stage of input device and diode on each side leaves every device in weak inversion at a
       1.40 V rail and decides in hundreds of ns.
     - serious
     - One input device a side, 70 to 97 uA at the trip point. The diode-connected devices sit in the
       second stage, each bypassed by a switch gated from the stage input so that its output reaches
       the rails.
     - thresholds bench, ``td1`` to ``td15``: 1.9 to 2.1 ns at tt. Open at corners: at ss and sf with
       the comparator rail at 1.20 V the array does not decide in time.
   * - R2
     - A threshold sigma of 1.9 mV fails the DNL limit over 30 samples about half the time.
     - serious
     - Gate area set for at most 1.5 mV, weighted by each device's share of the trip point. The kit's
       models give 8.2 to 9.1 mV um for the pfet_01v8_lvt sizes used, not 13.9.
     - dnl row, 30 samples at tt: 0.395 LSB, met. ``scripts/threshold_sigma.py`` gives the sigma of
       each threshold from the samples.
   * - R3
     - 3 to 6 pF of comparator input charge does not fit in 25 units of the plan's size.
     - serious
     - Unit of 1.0 pF, with the array at 3.72 pF effective over 0.56 to 0.78 V (tt).
     - thresholds bench ``ceff_pf``; ramp bench INL 0.30 LSB at tt, met.
   * - R4
     - A downward rail move slews at the array's current, and a 5-bit rail search is finer than the
       end-point difference can sense.
     - serious
     - A sink switched by the logic for a counted number of cycles, and two secant rail moves.
     - regulator bench downward move; logic bench cases with large span errors. Open at corners.
   * - R5
     - A binary search leaves the mid-scale trim 0 to 1 step on one side of the transition.
     - serious
     - A half-step capacitor on the reference during the mid-scale search.
     - ramp ``midscale_error_lsb``: -0.005 LSB at tt, -0.20 LSB at sf, met on the schematic.
   * - R6
     - The divider loads vref only in calibration, so the comparator rail moves at valid.
     - serious
     - The regulator holds vref on a capacitor that sees the pin only while the plates are grounded.
     - ramp ``vcmp_shift_mv``: 0.05 mV at tt and -0.5 mV at ss, within the 1 mV target; 1.6 mV at ff. Open at ff.
   * - R7
     - Reference and rail switches inject different charge into the divider.
     - serious
     - Superseded by the change of scheme below, in which no switch but the reset touches ``x``.
     - development runs of the divider: calibration against conversion within 0.04 LSB at tt and
       0.2 LSB at ff; ramp ``midscale_error_lsb``.
   * - R8
     - The array's share-phase current on 300 pF gives 6.7 mV of ripple.
     - serious
     - Output capacitance and a dummy load, sized by the regulator.
     - ramp ``ripple_mv``: 2.46 mV at tt, 2.77 mV at fs, met. The regulator needed 1.48 nF, not 600 pF, because the
       step on ``x`` also couples about 2 pF of comparator gate capacitance into ``vcmp``.
   * - R9
     - A latch clock gate draws 1.8 uA from a running clock in power-down.
     - serious
     - A plain and gate as the first clock cell.
     - convert ``sleep_ua``: 0.048 uA at tt, met; the calibration logic's leakage is not yet added.
   * - R10
     - The offset trim's range may not cover temperature.
     - serious
     - The nominal code comes from the calibrated trims at the corners.
     - convert bench prints both trims at every corner. Open: see case 1 below.
   * - R11
     - Devices on vrail exceed 1.95 V at a 1.96 V rail.
     - moderate
     - Cascoded pull-downs and plate ground, wells on vrail. The rail switch is driven to ground and
       sees 1.96 V from gate to source at the top of the range; a diode-limited gate starved the switch.
     - Fixed under R20: the rail group is on thick-oxide devices and the reference switch on vdda
       levels behind a native cascode.
   * - R12
     - Valid rises over meaningless trims when the reference is missing.
     - moderate
     - A search that ends on an end code restarts the calibration.
     - logic bench cases ``reference_missing``, ``reference_high``, ``comparator8_dead``, enable
       dropped early and late: passed.
   * - R13
     - d_cosim draws no supply current, so the logic's power is not measured.
     - moderate
     - The calibration clock stops after valid; the logic's own power comes from the flow's estimate.
     - flow bench: 5.8 uW after valid and 0.0020 uA of leakage at tt (OpenSTA on the routed logic, an
       estimate), which the monitor's ``power`` and ``sleep_current`` figures add
       (``power_logic_estimate_mw``, ``sleep_logic_estimate_ua``). Met.
   * - R14
     - A 5T OTA with output-pole dominance runs at low gain.
     - moderate
     - Low gain and high current, static error left to the rail trim.
     - regulator_stability row: 71 to 80 deg over the corners, met.
   * - R15
     - About 17 whole-circuit runs may exceed the CI time.
     - moderate
     - Short stimuli, few saved nodes, KLU and an XSPICE truncation tolerance of 7.
     - CI wall time in the README: the clean-clone run at commit 05d528c took 113 minutes and 653 CPU
       minutes on 8 cores. Open against the 30-minute aim, listed (``ci_time``).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - The rail trim cannot bring the end thresholds to their ratio on fast hot or slow cold silicon.
     - serious
     - The threshold sweeps confirmed the case: the ratio of 1.3415 needs a comparator rail of
       1.64 V at ss and 0 C and about 0.97 V at ff and 100 C, outside 1.20 to 1.60 V. A 2-bit span
       code of switched first-stage fingers now moves the needed rail code by 16 to 19 codes a step
       (R16 below).
     - thresholds bench span sweeps and the monitor bench; fixed.
   * - 2
     - INL from a fitted line hides a span that calibration failed to correct.
     - serious
     - INL is each transition's distance from 1.400 + 0.035 k V, with no fitted offset or gain.
     - ``hokdroop/ramp.py`` and its test of a 17% wide span.
   * - 3
     - A windowed search after a rail move stops at its window edge unnoticed.
     - serious
     - Every search covers all six bits.
     - logic bench, 16 cases and a sweep of 217 span and offset errors.

Change of divider scheme
------------------------

The plan sampled on top plates that were then shared onto ``x``. Simulation of that divider showed the
2-unit groups adding 4 to 18 mV to ``x`` in calibration, because their switches toggle only in that
mode. The scheme was changed so that every top plate stays on ``x`` and the groups are driven on their
bottom plates: ground during a reset pulse of about 1.5 ns after each rising edge, then the rail or the
reference until the next rising edge captures the comparators. The cases below were worked through for
the change.

.. list-table::
   :header-rows: 1
   :widths: 26 8 36 30

   * - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - The plates still discharge through ``x`` when its reset opens, leaving ``x`` off ground by an
       amount that differs between the modes (20 mV at ff).
     - serious
     - Inputs open first, the ``x`` reset closes, then the grounds. A 3 ohm reset and a longer pulse.
     - development runs of the divider at ss, tt and ff: within 0.2 LSB between modes.
   * - The rail switch and the plate ground overlap at the start of the pulse.
     - serious
     - The grounds turn on 0.2 ns after the inputs have opened, and off 0.15 ns after the ``x`` reset.
     - development runs: no current from the rail through the ground at ss, tt or ff.
   * - At ss the evaluation left for the comparators after the plates settle shrinks below 3 ns.
     - moderate
     - A shorter tail to the pulse. At ss, 3.2 ns remain after ``x`` is within 1.5 mV.
     - convert and step benches at ss.
   * - The rail now supplies the whole plate charge each cycle, about 2.5 mA at 1.96 V.
     - moderate
     - Accepted: the current comes from the monitored rail, not the analog supply, and has settled
       by the capture edge.
     - datasheet.
   * - At 200 MS/s the evaluation is too short for the plates to settle and the comparators to decide.
     - moderate
     - None; the 200 MS/s step is a stretch row.
     - step_200msps row.

Review of the first cut
-----------------------

The landed first cut was reviewed from its netlists, benches, logic, notes, a clean-clone CI run and
the whole-circuit waveforms at all five corners. The three cases of the second reading of the plan
are R16 (case 1) and the rows above (cases 2 and 3).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R16
     - The rail trim cannot restore the end-threshold ratio over temperature and process: it needs
       0.96 V at ff and 100 C and 1.64 V at ss and 0 C against 1.20 to 1.60 V.
     - serious
     - A 2-bit span code of switched first-stage fingers, weighted by k - 8 and chosen at the first
       secant move.
     - thresholds bench rail code at each span code: a code within 3 to 28 at tt, ss, ff, sf, fs, tt at
       0 and 100 C and ff at 1.71 V (doc/crossings.rst). Monitor bench in the clean-clone CI run, array
       extracted: span codes 1, 0, 3, 1 and 2 at tt, ss, ff, sf and fs with rail codes 10, 20, 7, 14
       and 21, INL at most 0.74 LSB. Met for the span; the ripple at ff and fs is open, listed.
   * - R17
     - valid rises over a clamped rail trim.
     - serious
     - A clamped second move, or a second-round end-point error beyond one span step, fails the
       calibration: valid stays low, the calibration clock stops and the trims hold.
     - logic bench, four out-of-range spans with the clock gated and free-running, and a span step
       1.6 times its design value: passed (``make logic``).
   * - R18
     - An ideal probe sits inside the product regulator.
     - serious
     - The tap tree and the amplifier input are two ports joined by one net in the top level; the
       regulator testbench places the probe between them.
     - regulator bench loop gain: 71 to 80 deg over the corners. LVS waits for the regulator layout.
   * - R19
     - The regulator rows cannot fail on a latched loop or a wrong rail, and the bench's phases are
       not the product's.
     - serious
     - A loop gain with no 0 dB crossing gives -180 deg. A start-up counts only when the rail settles
       within three trim codes of its design value, and a rail that never settles reads 10 us. The
       hold switch and ``x`` follow the product's phases.
     - regulator bench at every corner; the planted fault with swapped amplifier inputs fails both
       regulator rows (-180 deg, 10 us at tt).
   * - R20
     - 1.8 V devices on the rail see more than 1.95 V at a 1.96 V rail.
     - serious
     - The rail switch (two 400 um g5v0d10v5 PMOS) and its driver are thick-oxide devices. The
       reference switch has its well and off level on vdda and reaches the plate through a native
       3.3 V cascode whose gate is tied to vdda.
     - ratings row on the divider bench (1.8 V devices of the rail group): 1.85 V at tt, 1.76 V at ss,
       1.95 V at ff (``signoff sim ... divider``, schematic). Met, with 4 mV of margin at ff. The plate's
       settling margin at ss fell from 1.55 to 0.61 ns, listed (``divider_settling``).
   * - R21
     - CI does not fit a 2-core machine.
     - serious
     - One whole-circuit bench, monitor, that calibrates once; short block benches; the fault aimed
       at the regulator bench.
     - clean-clone CI with the array extracted: 85 minutes of wall time and 592 CPU minutes on 8
       cores, 57 to 69 CPU minutes for each of the six monitor runs. The thresholds and array testbenches
       no longer solve every DC point from scratch. Open, listed (``ci_time``).
   * - R22
     - The wake-up margin is thin, with 18 fixed settle cycles after a move.
     - moderate
     - Sink and settle counts follow the move's size and direction; the secant step is worked out in
       the search's last cycle.
     - logic bench: at most 135 cycles from enable against 135 after the rail move took a registered
       cycle more a round; monitor bench in the clean-clone CI run at commit 05d528c 852 to 1004 ns over
       the five corners against 1.2 us. Met.
   * - R23
     - The full-scale step takes 3.65 cycles at fs.
     - moderate
     - The cause is the comparator rail's load regulation: at fs the rail sits 13 mV higher after
       cycles at code 0 than at code 15, which lifts comparator 15's threshold past the code 15 centre
       until the rail settles. The monitor bench holds code 0 for 24 cycles so that the step starts
       from that worst case. Three amplifier changes that lower the output resistance each missed a
       regulator row (design notes), so the regulator is unchanged.
     - monitor bench step on the schematic array: 4.7 cycles at ss on the upward step, where the rail
       sits 8.1 mV higher at code 0 (``signoff sim ... monitor --corner ss``). In the clean-clone CI
       run, array extracted and rail group on thick-oxide devices: 1.65 to 2.65 cycles at every
       corner, met. The load regulation itself is open, listed (``regulation``).
   * - R24
     - The regulator's stacked capacitors short ``vcmp`` to ground.
     - serious
     - ``vcmp`` on the shared metal 4, metals 3 and 5 on ground.
     - schematic fixed; LVS waits for the regulator layout.
   * - R25
     - Benches feed vdda from an ideal source, and the divider's mode equality rests on uncommitted
       runs.
     - moderate
     - vdda through 0.2 ohm with decoupling of its own in the whole-circuit, regulator and divider
       benches; a divider bench.
     - divider_modes row: 0.013 LSB at tt, -0.037 at ss, 0.033 at ff against the 0.05 LSB that the
       mid-scale budget gives the residual, after the rail group moved to thick-oxide devices
       (``signoff sim ... divider``, schematic). Met.

Third review
------------

The landed project was reviewed again once the specification was built: its netlists, layout
script, calibration logic and benches were read, and the reviewer's own decks were run at tt, ss, ff
and fs. Findings R26 to R30 and R33 to R35 are repairs of the comparator rail, the array's drawing
and the divider that stand open in ``signoff/pending``. R31 and R32 are covered below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R26
     - The comparator rail follows the array's load, 15 to 19 mV between low and high codes at ff
       and fs, and settles over about five cycles after a full-scale step.
     - serious
     - Cut the load step at its source and speed the loop for the rest.
     - Open, listed (``ripple``, ``regulation``).
   * - R27
     - The array's supply and ground straps are 1 um metal 1 fed from one end, about 80 ohm.
     - serious
     - Wide upper-metal straps fed from both ends, their resistance printed by the layout script.
     - Open, listed (``supply_straps``).
   * - R28
     - With enable low the rail switch stays on, and the off reference switch passes current from
       ``vrail`` into ``vref``.
     - serious
     - Gate the rail switch's drive with enable, and bound the reference's load while converting.
     - Open, listed (``powerdown_path``).
   * - R29
     - The offset trim runs out at fs over temperature, since the array's input charge grew to 5.4 pF.
     - serious
     - Re-size the divider against the extracted array, and run the skew corners hot and cold.
     - Open, listed (``input_charge``, ``crossings``).
   * - R30
     - The drawn first-stage fingers keep 0.285 um from gate to diffusion edge, while the schematics
       set sa, sb and sd to 0.
     - serious
     - Dummy gates on the diffusion and the drawn stress values in the netlists.
     - Open, listed (``stress_parameters``).
   * - R31
     - CI took 113 minutes and 653 CPU minutes on 8 cores, which a 2-core machine cannot finish
       within 120 minutes.
     - serious
     - Simulation spent where a row needs it (the levers below).
     - clean-clone run of ``.ci/run`` at commit 0f92789, with the kit cells simulated from their
       extracted layouts: 45 minutes of wall time and 290 CPU minutes on 8 cores (222 at commit
       96fe17c), with each part's minutes in the README; a monitor run at 125 MS/s takes 36 to 39
       minutes against 57 to 69. Open, listed (``ci_time``), since 290 CPU minutes is above both the
       150 and the 200 that a 2-core machine can finish within 120 minutes.
   * - R32
     - The last decisions of each search are taken within a comparator's resolution, so the trims
       spread in silicon as they do between solver settings.
     - moderate
     - The model follows every decision within a comparator's resolution both ways and gives the
       calibration residual over the trims it reaches, as rows at every corner.
     - rows ``calibration_residual_inl``, ``calibration_residual_midscale`` and
       ``calibration_residual_failures`` on the model testbench at every corner, in the same run: worst
       INL 1.28 LSB at tt, 3.21 at ss, 1.94 at sf, 1.41 at fs and 0.54 at ff; 104 failed paths at ss.
       Missed at tt, ss, sf and fs, listed.
   * - R33
     - Smaller gaps: no sink-on stability case, power from the ramp's average, no limit on the
       ``vcmp`` shift across valid, the thresholds bench's evaluation window, an unused dummy-load port.
     - moderate
     - Each into a row or the pending list.
     - Open, listed (``row_gaps``).
   * - R34
     - At tt and 200 MS/s the calibration lands on trims with an INL of 1.42 LSB.
     - moderate
     - A later mode. The 200 MS/s run now calibrates and steps only, for the stretch step row.
     - Open, outside the specification's rows.
   * - R35
     - The revised plan's load-regulation budget did not meet the ripple row.
     - moderate
     - The plan now derives the bound and cuts the load step at its source.
     - Open, listed (``ripple``).

Simulation-cost changes
-----------------------

Before the simulation cost was cut, a review read the specification, the plan and the landed
netlists and benches, and ran decks of its own at every corner, looking for what each planned change
would break or hide.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C1
     - The array's fingers merged into one device of the summed width with nf. The kit scales the
       corner shift of the threshold with the instance width, so trip points moved by 2.8 to 4.0 mV at
       ``x`` at sf and fs, and 2.2 mV of span at ss, against Magic's netlist.
     - moderate
     - Each merged device keeps the finger's width and counts its fingers with ``m`` and the kit's
       ``mult``, which also scales its one mismatch draw by the whole gate area.
     - array testbench on the merged netlist: Magic's thresholds and DNL exactly at tt and ss (thr15
       1.77712 V, 0.254 LSB at ss, ``signoff sim``, extracted). Fixed.
   * - C2
     - Thresholds read from the 4 mV coarse sweep alone miss the fine ones by up to 1.15 mV at ``x``,
       alternating between neighbours, so DNL would read 0.125 LSB against 0.035.
     - moderate
     - Keep a step of 0.5 mV of ``x`` or finer around every threshold.
     - thresholds testbench: one 40 us ramp of ``x`` with the step held to 0.5 mV, within 0.07 mV of
       the DC grid at tt (design notes). Fixed.
   * - C3
     - An output register simulated as logic with the default 1 ns gate delays reads the step 0.09
       cycle late at 125 MS/s and 0.14 cycle late at 200 MS/s.
     - moderate
     - The logic model takes the register's and buffers' delays from the kit cells.
     - the logic model's delays; step rows in the clean-clone run (README). Fixed.
   * - C4
     - At 200 MS/s a code-0 hold of 24 periods before the upward step is 120 ns, too short for the
       rail to settle to its low-code level.
     - moderate
     - Hold code 0 for as long in time as at 125 MS/s.
     - Open. The hold stays 24 periods, as in the earlier deck, and only the stretch step row, which
       gates nothing, reads that run.
   * - C5
     - A model ramp of 17.6 mV a conversion quantises the transition levels to 0.145 LSB RMS, which
       would leave the agreement row little margin.
     - moderate
     - At most 8.8 mV a conversion.
     - the model ramp keeps 4.4 mV, an eighth of an LSB. Holds.

The review also checked these and found them to hold:

- The own phase drivers keep their edges and the order of the plate grounds, the ``x`` reset and the
  rail switch at ss and ff, and their hvt pull-ups keep the power-down leakage of the kit cells.
- The encoder's taps to the calibration logic keep at least 0.2 ns of margin at ff.
- The staircase saw nothing that the ramp's conversions do not, since ``x`` and the plates are reset
  every cycle.
- The split regulator bench keeps every start-up case, the array and the product's hold timing.

Phase timing with the kit cells' layout parasitics
--------------------------------------------------

Before the phases were changed for the kit cells' layout parasitics, a review read the
specification, the plan and the netlists, ran its own divider decks (12 and 16 units, the
crossings) and timed the pulse path, looking for what the first proposed repair would break.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - Twice the reference switch and cascode double the off switch's leak from the rail into
       ``vref`` while converting: 16 units against 1.92 V at ff read +0.092 LSB (+0.046 before),
       +0.304 LSB at ff, 1.71 V and 100 C.
     - serious
     - The switch and cascode keep their sizes; the settling comes from the phase timing.
     - a copy of the divider testbench, run by hand with 16 units against 1.92 V at ff: +0.049 LSB,
       the earlier leak, which stands open (``powerdown_path``).
   * - P2
     - The low end stays broken at ss: 12 units against a 1.44 V rail read +0.284 LSB, with the
       thick-oxide rail switch 5.7 mV short at the capture edge.
     - serious
     - The reset pulse comes from an own delay cell of long-channel inverters whose delay spreads
       1.36 times from ff to ss, and the plate grounds move earlier; the switches close about 3.6 ns
       after the clock at ss.
     - a copy of the divider testbench, run by hand with 12 units against 1.44 V at ss: -0.010 LSB.
       Fixed.
   * - P3
     - The flow's output deadline (3.3, 1.9 and 1.25 ns) came from the bare cells and the longer
       pulse.
     - moderate
     - The deadline is the x reset's release after the logic's clock less the trim drivers' delay,
       from the phases testbench with the kit cells' layout parasitics at each Liberty corner: 2.83,
       1.84 and 1.28 ns (P4).
     - logic_setup_slack row on ``make flow``. Met.

A second review read the changed phases with the long-channel delay cell and ran its own decks of the
phases, divider and regulator's hold devices at the corners, the crossings and the Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P4
     - The x reset now releases 0.85 ns earlier at the slow Liberty corner while the logic's outputs
       arrive as before, and the offset trim's buf_1 and inv_1 take about 1 ns to swing the bank: a
       trim change from 31 to 32 and back 2.45 ns after the clock left 0.09 and 0.23 LSB on ``x``
       (0.10 LSB before the change).
     - serious
     - buf_2 and inv_2 drivers on bits 2 and 3, buf_4 and inv_4 on bits 4 and 5 (0.22 ns at the slow
       corner), the x reset released a buffer after the pulse ends, and the flow's deadline less the
       drivers' delay.
     - the same deck with the new drivers: 0.07 and 0.13 LSB when the bank switches 0.2 ns before the
       release, 0.01 LSB at 1.1 ns. Open (``trim_settling``).
   * - P5
     - An ``rf`` driver with four times the output width closed the reference switch before the
       regulator's hold switch had opened (46 ps before at ff), so the held reference took in the
       reference's droop, 8.35 mV of ``vcmp`` between conversion and calibration at ff against 6.71.
     - moderate
     - The ``rf`` driver keeps its earlier size.
     - the review's ordering deck: the hold opens 61, 112 and 176 ps before the reference switch
       closes at ff, tt and ss. Fixed.
   * - P6
     - The delay cell's current follows mobility, so its pulse is longest hot: at ss, 1.71 V and
       100 C, which no corner or crossing ran, the divider read -0.041 LSB and 12 units against
       1.44 V -0.048 LSB, and 4 of 12 mismatch samples lay beyond -0.05.
     - moderate
     - ss, 1.71 V, 100 C and ff, 1.89 V, 0 C added to the crossings.
     - ``make crossings``: -0.062 LSB at ss, 1.71 V and 100 C, 0.010 LSB at ff, 1.89 V and 0 C.
       Open, listed (``crossings``).
