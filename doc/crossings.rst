Crossings
=========

The specification's ranges allow six corners beyond the five that CI runs: slow and cold at low
supply, fast and hot at low supply, each transistor corner with the passives at the opposite end,
slow and hot at low supply, and fast and cold at high supply, at which the reset pulse's delay cell is
longest and shortest. Each block's shortest testbench was run once at each of them from
``crossings/crossings.toml`` (``make crossings``, which runs ``signoff sim`` of the thresholds,
regulator and divider testbenches with ``--samples 0``). Every figure below comes from that run, on
the schematic with junction areas and estimated wire loads and the kit cells with their layout
parasitics. The whole-circuit monitor testbench was not run at the crossings.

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
   * - ss_hot_low
     - ss, 1.71 V, 100 C, high resistance and capacitance
   * - ff_cold_high
     - ff, 1.89 V, 0 C, low resistance and capacitance

Comparator array
----------------

Rail code that restores the end-threshold ratio at each span code, from the thresholds testbench.
A code is usable when it leaves the rail code within 3 to 28.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Usable
     - Decision time (ns)
   * - ss_cold_low
     - 20.7
     - 38.6
     - 59.2
     - 80.6
     - 0
     - 3.66, 2 capture errors
   * - ff_hot_low
     - -36.5
     - -19.3
     - -0.4
     - 19.8
     - 3
     - 1.86
   * - ss_passives_low
     - 20.4
     - 38.3
     - 58.6
     - 79.8
     - 0
     - 3.52, 1 capture error
   * - ff_passives_high
     - -34.7
     - -18.4
     - -0.2
     - 18.5
     - 3
     - 1.98
   * - ss_hot_low
     - -10.0
     - 7.2
     - 26.2
     - 46.0
     - 1, 2
     - 2.70
   * - ff_cold_high
     - -1.9
     - 12.9
     - 29.8
     - 47.9
     - 1
     - 1.94

The array keeps a usable span code at every crossing. It misses the 3 ns decision time at ss and
0 C (3.66 ns at a 1.40 V rail and span code 1), which stands in ``signoff/pending`` as ``decision``.

Regulator
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - Start-up (ns)
     - Error at code 31 (mV)
     - Error at code 0 (mV)
   * - ss_cold_low
     - 80.2
     - 262
     - -13.3
     - 7.7
   * - ff_hot_low
     - 82.4
     - 10000 (out of band)
     - -48.1
     - -0.3
   * - ss_passives_low
     - 85.0
     - 246
     - -9.0
     - 10.3
   * - ff_passives_high
     - 68.3
     - 209
     - -29.9
     - -0.2
   * - ss_hot_low
     - 84.4
     - 310
     - -30.1
     - 5.3
   * - ff_cold_high
     - 64.1
     - 161
     - -6.3
     - 8.5

At ff_hot_low the loop settles 48 mV below code 31's design value, outside the band of three trim
codes within which a start-up counts, so the start-up reads 10 us. The rail does settle, and the
static error only moves the rail code that calibration needs at the top of the range. At ss_hot_low
the start-up takes 310 ns against 300. Both stand in ``signoff/pending`` as ``crossings``.

Divider
-------

Mode difference and ratings from the divider testbench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Calibration less conversion at 1.68 V (LSB)
     - Largest terminal-pair voltage of a 1.8 V device on the rail (V)
   * - ss_cold_low
     - -0.037
     - 1.755
   * - ff_hot_low
     - 0.020
     - 1.763
   * - ss_passives_low
     - -0.009
     - 1.762
   * - ff_passives_high
     - 0.023
     - 1.939
   * - ss_hot_low
     - -0.062
     - 1.756
   * - ff_cold_high
     - 0.010
     - 1.945

Every 1.8 V device stays below 1.95 V. At ss_hot_low, where the reset pulse's delay cell is longest,
the reference groups miss the 0.05 LSB that the mid-scale budget gives the mode difference, which
stands in ``signoff/pending`` as ``crossings``.
