Crossings
=========

The specification's ranges allow four corners beyond the five that CI runs: slow and cold at low
supply, fast and hot at low supply, and each transistor corner with the passives at the opposite end.
Each block's shortest testbench was run once at each of them from ``crossings/crossings.toml``
(``make crossings``, which runs ``signoff sim`` of the thresholds, regulator and divider testbenches
with ``--samples 0``). Every figure below comes from the schematic, with junction areas and
estimated wire loads. The whole-circuit monitor testbench was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_cold_low
     - ss, 1.71 V, 0 C, high resistance and capacitance (the ss corner itself)
   * - ff_hot_low
     - ff, 1.71 V, 100 C, low resistance and capacitance
   * - ss_passives_low
     - ss, 1.71 V, 0 C, low resistance and capacitance
   * - ff_passives_high
     - ff, 1.89 V, 100 C, high resistance and capacitance

Comparator array
----------------

Rail code that restores the end-threshold ratio at each span code, from the thresholds testbench.
A code is usable when it leaves the rail code within 3 to 28. The ss_cold_low point is the ss
corner, and ff_hot_low was run as ``signoff sim signoff/hokdroop.toml thresholds --corner ff --at vdd=1.71``.

.. list-table::
   :header-rows: 1

   * - Point
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Usable
     - Decision time (ns)
   * - ss_cold_low
     - 20.7
     - 38.7
     - 59.2
     - 80.6
     - 0
     - 3.64, 2 capture errors
   * - ff_hot_low
     - -36.5
     - -19.3
     - -0.4
     - 19.8
     - 3
     - 1.83

The array keeps a usable span code at both. It misses the 3 ns decision time at ss (3.64 ns at a
1.40 V rail and span code 1, 3.21 ns at span code 0 and 1.46 V, where calibration lands), which
stands in ``signoff/pending`` as ``decision``. The passive crossings were not run on the array,
whose only passive is the divider stand-in.

Regulator
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - Start-up (ns)
     - Error at code 31 (mV)
     - Error at code 0 (mV)
     - Move 16 to 8 (cycles to 1 mV)
     - Ripple (mV)
   * - ss_cold_low
     - 80.2
     - 262
     - -12.9
     - 8.6
     - 5.9
     - 1.09
   * - ff_hot_low
     - 83.0
     - 10000 (out of band)
     - -47.1
     - 0.6
     - 6.9
     - 2.12
   * - ss_passives_low
     - 85.0
     - 246
     - -8.5
     - 11.2
     - 5.9
     - 1.22
   * - ff_passives_high
     - 68.6
     - 209
     - -29.1
     - 0.7
     - 9.0
     - 1.92

At ff_hot_low the loop settles 47 mV below code 31's design value, outside the band of three trim
codes within which a start-up counts, so the start-up reads 10 us. The rail does settle, and the
static error only moves the rail code that calibration needs at the top of the range, but the case
is listed in ``signoff/pending`` as ``crossings`` until the loop's gain at code 31 is raised.

Divider
-------

The rail group on thick-oxide devices, from
``signoff sim crossings/crossings.toml divider --corner ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --samples 0``
(schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Calibration less conversion at 1.68 V (LSB)
     - Largest terminal-pair voltage of a 1.8 V device on the rail (V)
   * - ss_cold_low
     - -0.037
     - 1.756
   * - ff_hot_low
     - 0.031
     - 1.763
   * - ss_passives_low
     - -0.009
     - 1.762
   * - ff_passives_high
     - 0.075
     - 1.940

Every 1.8 V device stays below 1.95 V. The thick-oxide devices see up to 2.08 V, within their rating.
The mode difference exceeds the 0.05 LSB that the mid-scale budget gives it at ff with high passives,
which stands in ``signoff/pending`` as ``crossings``.
