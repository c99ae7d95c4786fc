hokdroop datasheet
==================

hokdroop monitors a core supply rail of 1.40 to 1.96 V in SKY130 and converts it to a 4-bit code at
125 MS/s, 35 mV a code. Transition k (k = 1 to 15) lies at 1.400 + 0.035 k V. The comparators are
threshold inverters whose switching voltages are set by their own device sizes, so there is no
resistor ladder. After every enable a calibration against a 1.200 V reference trims the divider
ratio and the comparator rail, and ``valid`` marks the first calibrated code, within 1.2 us. A code
appears two clock edges after the cycle that converted it.

.. code-block:: text

    vrail ──PMOS──┐                                   ┌──────── code[3:0], valid
    vref ───PMOS──┤ divider, 25 units ── x ── 15 comparators ── capture and encoder
                  │ plates driven from below          (threshold inverters)   (kit cells)
                  │ 6-bit ratio trim                        ▲ vcmp                  │
    clk, enable ──┴── phases ── calibration logic ── regulator (5T OTA, PMOS pass,  │
                                (SystemVerilog,       5-bit res_high_po tap)        │
                                 d_cosim)  ◄──────── comparators 1, 8, 15 ◄─────────┘

Design
------

Divider
   25 units of cap_mim_m3_1 (1.0 pF) hold every capacitance on the comparator input ``x``: 10 units for
   the rail or the reference, three groups of 2 units for the reference, a half-step capacitor, a 6-bit
   trim bank, one fixed unit and the comparators' own input charge (5.4 pF at tt on the extracted
   array). Every top plate stays on ``x``. Each cycle begins with a reset pulse of about 1.4 ns at tt
   (1.7 ns at ss, 1.2 ns at ff) in which the inputs open, ``x`` is held at ground and the bottom plates
   are grounded. For the rest of
   the cycle the rail (through two thick-oxide g5v0d10v5 PMOS switches) or the reference (through an
   lvt switch on vdda levels behind a native 3.3 V cascode) drives the bottom plates, so that ``x``
   settles to 0.4 of the rail. The reset is the only switch on ``x``, which makes the charge the same
   in calibration and in conversion.

Comparators
   Fifteen two-stage threshold inverters on the comparator rail ``vcmp``. The first stage is one lvt
   device a side, sized so that its switching voltage is 0.560 + 0.014 k V at a 1.40 V rail. The
   second stage carries the diode-connected feedback devices, each bypassed by a switch from the stage
   input so that the output reaches both rails. A dummy at each end keeps the array regular. Every
   comparator but comparator 8 has three NMOS span fingers beside its first-stage input device, gates
   on ``x`` and switches in their sources, weighted by its distance from mid-scale. The 2-bit span
   code narrows the span of the thresholds as it rises and moves the rail code that restores that
   span by 16 to 19 codes a step. The array is drawn in Magic and is simulated as extracted.

Regulator
   A five-transistor OTA compares a 5-bit res_high_po tap with a held copy of ``vref`` and drives an lvt
   PMOS pass device, which also removes the supply in power-down. ``vcmp`` = 1.20 + 0.4 n / 31 V for rail
   trim code n, on about 1.48 nF of stacked MIM and MOS capacitance. A switched sink pulls ``vcmp`` down
   after a downward trim move.

Logic
   Kit cells gate the clock with ``enable`` in a plain AND gate and shape the reset pulse, whose length
   comes from the project's own delay cell of long-channel inverters, so that it spreads over the
   corners about as little as the plates' discharge. The project's own inverters and gates, with the
   kit cells' finger widths, drive the switch lines. Kit cells capture the comparators on the rising
   edge and encode them with single-bubble suppression. Every kit cell is simulated from its extracted
   layout.
   The calibration is SystemVerilog, run in ngspice through d_cosim. Through the stock OpenROAD flow on
   sky130hd it becomes 1160 cells, routed with no violation, with 0.05 ns of setup slack at the slow
   Liberty corner and 0.20 ns at the fast one under a 5% derate (flow bench of the clean-clone run of
   ``.ci/run`` at commit 0f92789, OpenSTA on the routed logic, doc/flow.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdda``, ``vssa``
     - supply
     - analog supply, also the supply of every logic cell
   * - ``vrail``
     - input
     - monitored rail; it supplies the plate charge, about 2.5 mA at 1.96 V
   * - ``vref``
     - input
     - calibration reference
   * - ``clk``
     - input
     - conversion clock, may run in power-down
   * - ``enable``
     - input
     - high converts; low powers down and resets the logic
   * - ``code[3:0]``
     - output
     - rail code, 0 below 1.435 V, 15 above 1.925 V
   * - ``valid``
     - output
     - high from the first calibrated code until ``enable`` falls
   * - ``trim_offset[5:0]``, ``trim_rail[4:0]``, ``trim_span[1:0]``
     - output
     - calibration results, read only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - analog supply ``vdda``
     - 1.71 to 1.89 V
   * - monitored rail ``vrail``
     - 1.40 to 1.96 V, which may exceed ``vdda`` by up to 0.25 V
   * - reference ``vref``
     - 1.200 V
   * - clock ``clk``
     - 125 MHz, rail to rail on ``vdda``
   * - junction temperature
     - 0 to 100 C

Every figure in this datasheet is simulated at the five corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - ``vdda``
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 0 C
     - high
   * - ff
     - ff
     - 1.89 V
     - 100 C
     - low
   * - sf
     - sf
     - 1.80 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.80 V
     - 27 C
     - typical

Calibration
-----------

The rising edge of ``enable`` releases the logic through a two-flop synchroniser, and the logic starts
from ratio trim 29, rail trim 16 and span code 1. It waits 40 cycles for the regulator, then runs two
interleaved 6-bit searches of the ratio trim, with the reference on 12 units against comparator 1 and
on 16 units against comparator 15. Their difference against its ideal (-0.83 steps, from the known
0.14 LSB offsets of the two end points) gives the rail code that restores the span. The first move
picks the span code that places this rail code nearest mid-range, 18 codes a span step, and sets both.
After a wait that follows the move's size and direction (with the sink on for one cycle a code on a
downward move), both searches run again and a second move sets the rail alone. A last search with the
reference on 14 units plus the half-step capacitor, against comparator 8, sets the ratio trim.
``valid`` rises with the first code converted on the final trims, and the calibration clock stops.

.. list-table:: Calibration at tt, times from the rising edge of ``enable``, from the trim outputs
   :header-rows: 1

   * - Step
     - Start
     - Trims after the step
   * - synchroniser and 40-cycle wait
     - 0 ns
     - ratio 29, rail 16, span 1
   * - end-point searches
     - 344 ns
     - ratio 21
   * - first move, span and rail
     - 464 ns
     - rail 10, span 1
   * - end-point searches after the settling wait
     - 608 ns
     - ratio 29
   * - second move (rail alone, no change here), then the mid-scale search
     - 744 ns
     - ratio 30
   * - ``valid`` rises
     - 852 ns
     -

The wake time and the final trims depend on the corner.

.. list-table:: Wake-up at each corner, monitor testbench in the clean-clone run of ``.ci/run`` at commit 0f92789
   :header-rows: 1

   * - Corner
     - ``enable`` to ``valid``
     - Ratio trim
     - Rail trim
     - Span code
     - ``vcmp`` shift across ``valid``
   * - tt
     - 852 ns
     - 30
     - 10
     - 1
     - 2.0 mV
   * - ss
     - 989 ns
     - 26
     - 20
     - 0
     - 1.3 mV
   * - ff
     - 1012 ns
     - 22
     - 6
     - 3
     - 4.2 mV
   * - sf
     - 805 ns
     - 41
     - 14
     - 1
     - 0.2 mV
   * - fs
     - 813 ns
     - 6
     - 23
     - 2
     - 2.5 mV

A search that ends on code 0 or 63 (the rail or the reference missing or out of range) restarts the
calibration with ``valid`` low. A second move clamped at rail code 0 or 31, or a second round whose
end-point error exceeds one span step, is a failed calibration. ``valid`` then stays low, the
calibration clock stops and the trims hold where it stopped until ``enable`` falls.

Behavioural model
-----------------

``hokdroop/model.py`` follows the conversion and the calibration at the level of comparator
decisions. Its parameters come from block runs that the model testbench (``hokdroop/model_bench.py``
and the decks in ``benches/model/``) makes at each corner on the netlists that signoff supplies, with
the comparator array extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - trip point at ``x`` of each comparator at each span code, at a comparator rail of 1.30 and
       1.50 V, and its sensitivity to the rail
     - DC sweeps of ``x`` on the array
   * - ``x`` in conversion at a 1.40 and 1.96 V rail, and in calibration for the three reference
       selections, at ratio trims 0, 32 and 63
     - transient of the phases, divider and array, one cycle a state
   * - comparator rail at rail codes 0 and 31
     - clocked regulator on a resistor that draws the array's mean current while converting at
       mid-scale
   * - overdrive that comparators 1, 8 and 15 need to be captured 3.55 ns after ``x`` is released
     - bisection on a stepped ``x``
   * - threshold sigma
     - DC sweeps at eight fixed seeds, at tt only
   * - kT/C of ``x`` and comparator 8's input noise
     - .noise, an estimate

Between the measured trims ``x`` follows (p + q t) / (1 + c t) in the ratio trim t, since the trim
bank adds capacitance to a fixed total. The overdrive is interpolated linearly between comparators 1,
8 and 15. The model's calibration reads its constants from the RTL, and a unit test compares its
trims with those of the RTL in Icarus for the same decisions. The rail's load regulation and the
logic's settling waits are not modelled. The noise figures are estimates from .noise, because
ngspice has no periodic noise analysis.

.. list-table:: Model figures at each corner, from the model testbench in the clean-clone run of ``.ci/run`` at commit 0f92789 (model view)
   :header-rows: 1

   * - Corner
     - Trims (ratio, rail, span)
     - DNL
     - INL
     - Calibration residual
     - ENOB, 10 MHz sine
     - kT/C, comparator noise at ``x``
   * - tt
     - 26, 13, 1
     - 0.05 LSB
     - 0.14 LSB
     - 0.12 LSB
     - 3.96
     - 12.5 uV, 33 uV
   * - ss
     - 26, 21, 0
     - 0.17 LSB
     - 0.47 LSB
     - 0.11 LSB
     - 3.80
     - 11.2 uV, 26 uV
   * - ff
     - 18, 10, 3
     - 0.29 LSB
     - 0.37 LSB
     - 0.06 LSB
     - 3.76
     - 14.7 uV, 52 uV
   * - sf
     - 39, 16, 1
     - 0.09 LSB
     - 0.19 LSB
     - 0.34 LSB
     - 3.83
     - 12.5 uV, 31 uV
   * - fs
     - 18, 8, 1
     - 0.11 LSB
     - 0.40 LSB
     - 0.18 LSB
     - 3.90
     - 12.5 uV, 39 uV

The calibration residual is the larger of the mid-scale error and the span error after calibration.
Over 30 fixed-seed mismatch samples at tt, drawn from the measured sigma, the model's worst DNL is 0.53
LSB, its worst INL 0.63 LSB, and every sample calibrates. At tt the testbench also runs the analog
blocks on the model's trims over a ramp of 4.4 mV a conversion, read from the capture flip-flops, and
the 15 transition levels lie 0.10 LSB RMS and 0.19 LSB at worst from the model's
(``model_agreement``). The model's trims are not those that the logic chooses on transistors in the
monitor testbench at every corner (see the wake-up table), because the model leaves out the rail's load
regulation and settling. The worst INL and mid-scale error over every trim set that the searches reach
when each decision within a comparator's resolution goes either way are rows of their own
(``calibration_residual_inl`` and ``calibration_residual_midscale``), missed at tt, ss, sf and fs.
``make linearity`` runs the long records and writes doc/linearity.rst.

Power-down
----------

When ``enable`` is low the clock is gated at its first cell and the logic is held in reset. The pass
device's gate is pulled to ``vdda``, the bias, reference hold switch and tap string carry no current,
and an NMOS holds ``vcmp`` at ground so that the comparator outputs do not float. ``vcmp`` takes about
280 ns to discharge after ``enable`` falls, and the supply current settles after that. The power-down
current is 0.020 uA at tt and 27 C with the clock running: 0.017 uA measured on the analog blocks and
kit cells, 0.0020 uA of the calibration logic's leakage, which is the flow's estimate because d_cosim
draws no supply current, and 0.0007 uA of the encoder check's estimate for the encoder, output
register and output buffers. That figure is ``vdda`` alone: with ``enable`` low the rail switch
stays on, and the rail still feeds ``vref`` through the off reference switch, 5.3 uA at tt and 114 uA
at ff, 100 C and a 1.96 V rail, so the reference source and the rail's sleep current must allow for
it. Every enable starts a full calibration, and the trims are not kept across power-down. The trims
hold the specification's rows at the temperature and supply at which the calibration ran. After the
temperature has moved, lower and raise ``enable`` to calibrate again.

Integration
-----------

The figures of this datasheet hold for the source impedances, decoupling and loads of the monitor
testbench, which are given below. Other conditions have not been simulated.

Reference
   ``vref`` is driven through 20 ohm. In calibration the reference groups draw a charge pulse each
   cycle and must settle to 0.1 LSB within the sample phase, and that time constant counts the 20 ohm,
   so the source impedance must stay at or below it. Do not place a capacitor at the ``vref`` pin. The
   calibration draws a charge pulse from ``vref`` each cycle that must settle through the source
   impedance, and a capacitor there holds the pin at the average load, which shifts every transition.
   The regulator takes ``vref`` from an internal hold capacitor that is connected to the pin once a
   cycle, so the pin's load in conversion does not move ``vcmp``.

Analog supply
   ``vdda`` is fed through 0.2 ohm onto 270 pF of on-chip MIM decoupling (150 units of cap_mim_m3_1,
   30 by 30 um) beside the block. The analog supply power at 125 MS/s is 2.51 mW at tt, 2.55 mW with
   the estimates for the logic and the encoder.

Monitored rail
   ``vrail`` is driven through 5 ohm. The rail supplies the plate charge of 10 units each cycle, about
   2.5 mA on average at 1.96 V, and must settle to a quarter LSB within the sample phase.

Clock
   ``clk`` is driven through 50 ohm with 100 ps edges. The comparators are captured and the outputs
   change on the rising edge. The clock may keep running in power-down, where it toggles one input of
   the gating AND gate.

Enable
   ``enable`` is driven through 50 ohm with 100 ps edges and is synchronised inside the block, and it
   resets the logic asynchronously while low. It gates the clock in a plain AND gate, so it should
   change only while ``clk`` is low, to avoid a short clock pulse. The testbench raises ``enable``
   once, 24 ns after the start with ``vcmp`` discharged and as ``clk`` falls, and lowers it while
   ``clk`` is high. Other edge timings, and a return to high before ``vcmp`` has discharged, have not
   been simulated. Hold ``enable`` low while ``vdda`` comes up. The logic has no power-on reset, and
   with ``enable`` high at power-up ``valid`` and the trims can come up in any state.

Outputs
   Every output drives one sky130_fd_sc_hd__buf_1 in the encoder check. The monitor testbench reads
   the outputs of the logic model, which are bridge sources. ``code[3:0]`` is meaningful only
   while ``valid`` is high. The trim outputs show the calibration's state and are read only. There is
   no way to write a trim from outside.

Specification
-------------

.. include:: rows.rst

The ``step`` figures come from a rail step 0.4 of a cycle after a rising clock edge. A step that
arrives later in the evaluation, too late for the plates and the comparators to settle before the
next edge, is converted a cycle later, so it can take one cycle more.

The calibration logic draws no supply current in d_cosim, so ``power`` and ``sleep_current`` add the
flow's estimate for the logic at tt (5.8 uW after ``valid`` and 0.0020 uA of leakage), and the monitor
testbench prints both parts (``power_analog_mw``, ``power_logic_estimate_mw``, ``sleep_analog_ua``,
``sleep_logic_estimate_ua``). The monitor testbench also runs the encoder, output register and output
buffers as event-driven logic, generated from their kit-cell netlist, so the same figures add their
supply from the encoder check on the kit cells at tt with a new code every cycle
(``power_encoder_estimate_mw``, ``sleep_encoder_estimate_ua``, from
``benches/logic/encoder_estimate.txt``). The encoder check (row ``encoder_model``) compares the kit
cells with the expected codes and with the logic model on every thermometer code, every single bubble
and 48 seeded patterns of several bubbles, and the project's tests compare the two netlists' functions
on all 32768 inputs. Both estimates were made at tt and are added unchanged at the other corners.
In calibration the logic draws about 0.93 mW (estimate), for about 850 ns after each enable. The
200 MS/s run serves only the step row, so the monitor testbench calibrates and steps there and reads no
ramp.

Plots
-----

.. figure:: transfer.png

   Transfer after calibration, from the ramp of 2.24 mV a conversion in the monitor testbench at tt.
   Clean-clone run of ``.ci/run`` at commit 0f92789, comparator array and kit cells extracted, other
   blocks schematic.

.. figure:: inl.png

   INL of each transition against 1.400 + 0.035 k V, from the same ramp. The ramp resolves a
   transition to 0.064 LSB. Same run and view.

.. figure:: dnl.png

   DNL of each code from the same ramp (bars) and the range over the 30 mismatch samples of the
   thresholds testbench at tt (lines), each sample referred to its own end-point step. Same run, with
   the comparator array extracted in both testbenches.

.. figure:: wake.png

   Comparator rail, trim words, ``enable`` and ``valid`` after the rising edge of ``enable`` in the
   monitor testbench at tt. Same run and view.

.. figure:: thresholds.png

   Trip points at ``x`` of the 15 comparators against the comparator rail at each span code, from the
   DC sweeps of the model testbench at tt. Same run, comparator array extracted.

.. figure:: histogram.png

   Code histogram of the model for a full-scale 10 MHz sine, 65,536 conversions with the noise
   estimates, against an ideal quantiser. Model view, with parameters from the model testbench at tt
   in the same run.

``scripts/plots.py`` draws every plot from a run's signoff folder (``make datasheet``).

Limits of this cut
------------------

The comparator rail ripple exceeds 3.5 mV at ff and fs (3.82 and 4.72 mV), where calibration chooses
span codes 3 and 2 and the change in the array's load after the largest moves of ``x`` discharges
the rail before the regulator answers. The rail moves with the array's load by up to 8 mV between
code 0 and code 15 at ss, through the regulator's output resistance of 25 to 90 ohm. At ss the array
decides in 3.2 to 3.6 ns against 3 ns on the schematic, and the extracted array is 0.54 ns slower at
tt. At ss and a 1.40 V rail the plate comes within 0.1 LSB of the rail 0.25 ns before the capture
edge. The model's calibration lands on other trims than the logic on transistors at every corner,
because it leaves out the rail's load regulation. In power-down the rail feeds ``vref`` through the
off reference switch (5.3 uA at tt, 114 uA at ff, 100 C and a 1.96 V rail), so power-down holds a DC
path from the rail. Of the crossings (``make crossings``, in the document Crossings), ss at 1.71 V
and 100 C, where the reset pulse is longest, reads -0.062 LSB between the divider's modes and a
regulator start-up of 310 ns, and at ff, 1.71 V and 100 C the regulator settles 48 mV below rail
code 31's design value. A trim word whose bank switches less than about 1 ns before the x reset lets
go leaves up to 0.13 LSB on ``x`` at the slow Liberty corner. Only the comparator array is drawn.
These items stand in ``signoff/pending``.
