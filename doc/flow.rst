Calibration logic flow
======================

The calibration logic (``rtl/hokdroop_cal.sv``, module ``hokdroop_cal``) is taken through the
kit's stock OpenROAD flow on sky130hd by ``make flow``, which runs ``flow/run.sh``. The flow runs in
``build/flow`` with two cores and takes about nine minutes. ``flow/config.mk`` holds the flow's
settings and ``flow/constraint.sdc`` the constraints. A final OpenSTA session on the routed netlist
and the flow's own extraction (``6_final.v`` and ``6_final.spef``) loads one Liberty corner at a
time and reports the figures, which signoff reads as the ``flow`` command bench.

Floorplan and flow settings
---------------------------

The core is sized for 40% utilisation with a placement density of 0.6. Synthesis reads the
SystemVerilog through slang and leaves adders to ABC rather than to the kit's full-adder cells,
whose ripple carry is slow at the slow corner. Timing repair sees the slow
(``ss_100C_1v60``) and fast (``ff_n40C_1v95``) Liberty corners together with a hold margin of
0.1 ns. Repair after the clock tree is run from ``flow/post_cts.tcl``, which reads the
constraints again with the tree marked as built.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Signal
     - Constraint
   * - ``inputs[4]``
     - calibration clock
     - 8 ns (125 MHz), driven by a dlclkp_1, 0.2 ns setup and 0.05 ns hold uncertainty
   * - ``inputs[3]``
     - reset (enable)
     - 0.2 to 1.5 ns after the clock, buf_2 driver, removal not timed
   * - ``inputs[2:0]``
     - comparator taps k1, k8, k15
     - 0.2 to 1.5 ns after the rising edge, buf_2 driver, taken on the falling edge
   * - ``outputs[20:0]``
     - trims, group selections, sink, valid, done
     - due before the trim drivers must switch, 15 fF load

The reset release passes two registers before the sequence leaves its hold, so removal at the
reset input is not timed. The outputs change inside the reset pulse that follows the rising edge,
and the offset trim's drivers must have switched the bank before the x reset releases ``x``, since a
bank switch that moves later puts its charge on ``x``. The x reset releases 3.05 ns after the logic's
clock at the slow corner, 2.00 ns at typical and 1.41 ns at the fast corner, and the trim drivers
take 0.22, 0.16 and 0.13 ns of that, so the outputs are due 2.83, 1.84 and 1.28 ns after the clock
(phases testbench, ``signoff sim signoff/hokdroop.toml phases`` at each Liberty corner's process,
supply and temperature, kit cells with their layout parasitics). Each corner is timed against its own
figure, and the flow itself is given the fast figure. Every check carries a 5% derate, early and
late, on cells and nets. A bank switch that moves within about 0.9 ns of the release at the slow
corner still leaves up to 0.13 LSB on ``x``, which stands open in ``signoff/pending``
(``trim_settling``).

Figures
-------

The figures below come from the flow bench (``make -s flow``) of the clean-clone run of ``.ci/run``
at commit 0f92789. Slack, power and leakage are OpenSTA estimates on the flow's single extraction
corner, which is neither the maximum nor the minimum RC corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Typical
   * - setup slack (``setup_slack_ns``)
     - 0.047 ns
     - 0.195 ns
     -
   * - hold slack (``hold_slack_ns``)
     - 0.638 ns
     - 0.162 ns
     -
   * - detailed-route and antenna violations (``route_violations``)
     - 0
     -
     -
   * - power in calibration (``power_calibration_uw``)
     -
     -
     - 930 uW
   * - power after valid (``power_valid_uw``)
     -
     -
     - 5.8 uW
   * - leakage at 1.8 V (``leakage_ua``)
     -
     -
     - 0.0020 uA
   * - standard cells (``cells``)
     - 1160
     -
     -

The bench prints the worse of the two corners for each slack. At both corners the worst setup
path is a trim output (``trim_offset[2]``) against its deadline before the x reset's release.

The rail move is spread over three cycles so that each register-to-register path fits one
period at the slow corner. The cycle that ends the end-point searches registers the secant step,
the next one (``AIM``) the clamped rail code, the span code and the clamp flag, and the move
itself then sets the trims, the sink count and the settling wait. Because the first move always
starts from the nominal trims, its span choice is a comparison of the quotient against fixed
bounds. The end-code test that restarts the calibration is made on the registered codes in the
cycle after each search, since a search's last decision arrives on the falling edge.

Power assumptions
-----------------

Power is estimated at ``tt_025C_1v80`` with a 125 MHz clock. The comparator taps switch 0.5 times a
cycle, as a comparator sitting on its threshold does, and the enable is held high. After valid the
phases block stops the calibration clock, so the clock is removed, every register output is
given no activity, and only the taps switch, at the same rate. Leakage current is the typical
leakage power divided by 1.8 V.
