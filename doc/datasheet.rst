hokdroop datasheet
==================

hokdroop converts a core supply rail of 1.40 to 1.96 V to a 4-bit code at 125 MS/s, 35 mV a code, in
SKY130. Transition k (k = 1 to 15) lies at 1.400 + 0.035 k V. The code appears two clock edges after the
cycle that converted it, and ``valid`` marks the first calibrated code after each enable.

Design
------

Divider
   25 units of cap_mim_m3_1 (1.0 pF) hold every capacitance on the comparator input ``x``: 10 units for
   the rail or the reference, three groups of 2 units for the reference, a half-step capacitor, a 6-bit
   trim bank, one fixed unit and the comparators' own input charge (5.4 pF at tt on the extracted
   array). Every top plate stays on ``x``. Each cycle begins with a reset pulse of about 1.5 ns in
   which the inputs open, ``x`` is held at ground and the bottom plates are grounded. ``x`` is released
   first, then the plates, and for the rest of the cycle the rail (through two thick-oxide g5v0d10v5
   PMOS switches) or the reference (through an lvt switch on vdda levels behind a native 3.3 V cascode)
   drives the bottom plates, so that ``x`` settles to 0.4 of the rail. The reset is the only switch on
   ``x``, which makes the charge the same in calibration and in conversion.

Comparators
   Fifteen two-stage threshold inverters on the comparator rail ``vcmp``. The first stage is one lvt
   device a side, sized so that its switching voltage is 0.560 + 0.014 k V at a 1.40 V rail; the second
   stage carries the diode-connected feedback devices, each bypassed by a switch from the stage input so
   that the output reaches both rails. A dummy at each end keeps the array regular for its layout.
   Every comparator but comparator 8 has three NMOS fingers beside its first-stage input device,
   gates on ``x`` and switches in their sources, weighted by its distance from mid-scale. The 2-bit
   span code turns them on above mid-scale and off below it as the code rises, which narrows the
   span of the thresholds and moves the rail code that restores it by 16 to 19 codes a step. Span
   code 1 places the thresholds at tt, 27 C and a 1.40 V rail.

Regulator
   A five-transistor OTA compares a 5-bit res_high_po tap with a held copy of ``vref`` and drives an lvt
   PMOS pass device, which also removes the supply in power-down. ``vcmp`` = 1.20 + 0.4 n / 31 V for rail
   trim code n, on about 1.48 nF of stacked MIM and MOS capacitance. A switched sink pulls ``vcmp`` down
   after a downward trim move.

Logic
   Kit cells gate the clock with ``enable`` in a plain and gate, generate the reset pulse and the switch
   drives, capture the comparators on the rising edge and encode them with single-bubble suppression.
   The calibration is SystemVerilog.

Calibration
-----------

After ``enable`` rises the logic waits 40 cycles for the regulator, then runs two interleaved 6-bit
searches of the ratio trim with the reference on 12 units against comparator 1 and on 16 units against
comparator 15. Their difference against its ideal (-0.83 steps, from the known 0.14 LSB offsets of the
two end points) gives the rail code that restores the span. The first move picks the span code that
places this rail code nearest mid-range, 18 codes a span step, and sets both. After a wait that follows
the move's size and direction (with the sink on for one cycle a code on a downward move), both
searches run again and a second move sets the rail alone. A last search with the reference on 14 units
plus the half-step capacitor, against comparator 8, sets the ratio trim. ``valid`` rises with the first
code converted on the final trims, and the calibration clock stops. A search that ends on code 0 or 63
restarts the calibration with ``valid`` low. A second move clamped at rail code 0 or 31, or a second
round whose end-point error exceeds one span step, is a failed calibration: ``valid`` stays low, the
calibration clock stops and the trims hold where it stopped until ``enable`` falls.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdda``, ``vssa``
     - supply
     - analog supply, 1.71 to 1.89 V, also the logic's supply
   * - ``vrail``
     - input
     - monitored rail, 1.40 to 1.96 V; it supplies the plate charge, about 2.5 mA at 1.96 V
   * - ``vref``
     - input
     - 1.200 V reference
   * - ``clk``
     - input
     - 125 MHz conversion clock, may run in power-down
   * - ``enable``
     - input
     - high converts; low powers down and resets the logic
   * - ``code[3:0]``
     - output
     - rail code
   * - ``valid``
     - output
     - high from the first calibrated code until ``enable`` falls
   * - ``trim_offset[5:0]``, ``trim_rail[4:0]``, ``trim_span[1:0]``
     - output
     - calibration results

Performance
-----------

Figures at tt (1.80 V, 27 C) from the clean-clone run of ``.ci/run`` (``signoff run
signoff/hokdroop.toml``), with the comparator array extracted from its layout and the other blocks
simulated from their schematics. The README gives every row at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - enable to first valid code
     - 836 ns
   * - calibrated trims
     - ratio 30, rail 10, span 1
   * - INL, largest of the 15 transitions
     - 0.65 LSB
   * - mid-scale transition error
     - 0.12 LSB
   * - DNL, worst of 30 mismatch samples
     - 0.42 LSB (0.35 LSB on the array's own testbench)
   * - full-scale step to the right code
     - 1.65 cycles (1.7 at 200 MS/s)
   * - comparator rail ripple
     - 2.69 mV peak to peak
   * - comparator rail shift across valid
     - 2.0 mV
   * - analog supply power at 125 MS/s
     - 2.42 mW
   * - power-down current
     - 0.018 uA
   * - regulator phase margin, start-up
     - 71.0 deg, 210 ns

The calibration logic's own supply is not included, because d_cosim draws none; its clock stops at
valid, and its leakage waits for the flow's estimate. The plots below come from the same monitor run's
ramp at tt (``scripts/plots.py``).

.. image:: transfer.png
.. image:: inl.png

Limits of this cut
------------------

The comparator rail ripple exceeds 3.5 mV at ff and fs (4.08 and 4.64 mV), where calibration chooses
span codes 3 and 2 and the change in the array's load after the largest moves of ``x`` discharges the
rail before the regulator answers. The rail moves with the array's load by up to 8 mV between code 0
and code 15 at ss, through the regulator's output resistance of 25 to 90 ohm. At ss the array decides
in 3.2 to 3.6 ns against 3 ns on the schematic, and the extracted array is 0.54 ns slower at tt. The
plate's settling margin at ss is 0.61 ns. The calibration logic's own leakage and power are not in the
supply figures until its flow is run. Only the comparator array is drawn. These items stand in
``signoff/pending``.
