# hokdroop

hokdroop is a 4-bit, 125 MS/s monitor of a core supply rail in SKY130. It converts the rail over 1.40 to
1.96 V at 35 mV a code with a flash of fifteen threshold-inverter comparators, each of which trips at a
level set by its own device sizes, so there is no resistor ladder. A divider of 25 MIM units puts 0.4 of
the rail on the comparators' input. The comparators run from a regulated rail, and after every enable a
calibration against a 1.200 V reference trims the divider ratio and that rail, then raises `valid`,
within about a microsecond.

```
 vrail ──PMOS──┐                                   ┌──────── code[3:0], valid
 vref ───PMOS──┤ divider, 25 units ── x ── 15 comparators ── capture and encoder
               │ plates driven from below          (threshold inverters)   (kit cells)
               │ 6-bit ratio trim                        ▲ vcmp                  │
 clk, enable ──┴── phases ── calibration logic ── regulator (5T OTA, PMOS pass,  │
                             (SystemVerilog,       5-bit res_high_po tap)        │
                              d_cosim)  ◄──────── comparators 1, 8, 15 ◄─────────┘
```

Every analog block is transistors from schematics, the logic around them is kit cells, and the
calibration runs as SystemVerilog inside ngspice. A 2-bit span code of switched first-stage fingers in
the comparators, chosen by the calibration's first rail move, keeps the rail trim inside its range over
process and temperature. The comparator array is drawn in Magic (below) and is simulated as extracted;
the other analog blocks are simulated from their schematics.

## Results

Every figure below comes from the clean-clone CI run (`signoff run signoff/hokdroop.toml` and
`signoff run signoff/cmp_array.toml` in `.ci/run`). The comparator array is simulated as extracted
from its layout in every row; the divider, regulator, phases and encoder are simulated from their
schematics with junction areas and estimated wire loads, which is why signoff labels each row "met on
the schematic". A run's full table is `build/signoff/hokdroop/spec/table.md`, and every row not met
stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| code centres more than one code off (function_typical, function) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| enable to first valid code (wake) | 1200 ns | 836 | 933 | 988 | 900 | 924 | met |
| valid high while a trim still changes (valid_after_calibration) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| power-down current (sleep_current) | 2 uA | 0.018 | | | | | met at tt, the calibration logic's leakage not included |
| mid-scale transition error (midscale_error) | ±0.5 LSB | 0.12 | -0.27 | 0.12 | -0.27 | -0.01 | met, array extracted |
| INL against 1.400 + 0.035 k V (inl) | 1 LSB | 0.65 | 0.46 | 0.55 | 0.74 | 0.36 | met |
| code reversals on the ramp (monotonic) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| comparator rail ripple (ripple) | 3.5 mV | 2.69 | 2.30 | 4.08 | 2.32 | 4.64 | open at ff and fs |
| analog supply power at 125 MS/s (power) | 3 mW | 2.42 | | | | | met at tt, the calibration logic's power not included |
| cycles from a full-scale step to the code (step) | 3 | 1.65 | 1.7 | 2.65 | 1.65 | 1.65 | met |
| the same at 200 MS/s (step_200msps, stretch) | 3 | 1.7 | | | | | met at tt |
| DNL over 30 mismatch samples (dnl) | 0.6 LSB | 0.42, worst sample | | | | | met, array extracted |
| regulator phase margin (regulator_stability) | 45 deg | 71.0 | 80.2 | 73.0 | 72.5 | 72.6 | met |
| regulator start-up (regulator_startup) | 300 ns | 210 | 262 | 184 | 214 | 201 | met |
| model against transistors (model_agreement) | 0.25 LSB | | | | | | not built |
| model ENOB, 10 MHz sine (model_enob, stretch) | 3.6 bits | | | | | | not built |
| logic bench failures (logic_bench), unknowns after reset (logic_reset) | 0 | 0, 0 | | | | | met |
| setup and hold slack, routing (logic_setup_slack, logic_hold_slack, logic_route) | | | | | | | not built |
| calibration less conversion charge on `x` (divider_modes, own row) | ±0.05 LSB | 0.013 | -0.037 | 0.034 | | | met |
| largest terminal-pair voltage of a 1.8 V device on the rail (ratings, own row) | 1.95 V | 1.85 | 1.76 | 1.95 | | | met |
| array DNL over 30 samples on its own testbench (cmp_array configuration) | 0.6 LSB | 0.35, worst sample | | | | | met, array extracted |

The calibration chose span code 1 at tt (trims 30 and 10), 0 at ss (rail code 20), 3 at ff (rail code
7), 1 at sf (rail code 14) and 2 at fs (rail code 21). The ripple misses at ff and fs fall in the cycles
after the largest moves of `x`, where the change in the array's load discharges the comparator rail
before the regulator answers. At 200 MS/s the calibration at tt lands on an offset code of 21 and reads
4 centres more than a code off with an INL of 1.58 LSB; that run serves only the step row.

## Running it

The project needs the machine's EDA tools on PATH: `signoff`, ngspice 45 with its `vlnggen` script,
xschem, Verilator and Icarus Verilog, and the sky130A kit under `PDK_ROOT`. `signoff` is the project's
sign-off: its last line gives the verdict, and only `SIGNOFF PASS` is signed off. On a fresh machine,
with those tools installed, two commands do the rest:

```
make monitor    # netlists, calibration library, Python environment, then the monitor bench at tt
make test       # unit tests of the benches' measurements and the encoder check's generator
```

`make monitor` prints each code centre's code (`centre0_code` to `centre15_code`), the wake-up time,
the three trims and every figure of the whole-circuit rows. `make crossings` runs the block benches once
at the specification's crossings (doc/crossings.rst). CI runs `bash .ci/run`, which installs what it
uses, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending` and its own wall and CPU minutes.

The last clean-clone run of `.ci/run` on 8 cores took 80 minutes of wall time and 569 CPU minutes (85 and 592 in the run before it, on the same figures).
Six monitor runs (five corners and 200 MS/s at tt) took 57 to 69 CPU minutes of analysis each under
the run's full load. That is far
above the 30 minutes of wall time CI aims at and the 150 CPU minutes that a 2-core machine would need
to finish within 120 minutes, and it stands in `signoff/pending` as `ci_time`. Three quarters of a
monitor run goes to device evaluation, and every solver setting that would have shortened it changed
the calibration.

## Comparator array layout

`layout/cmp_array.tcl` draws the array in Magic from `scripts/cmp_array_sizes.txt`, the table that the
schematic generator reads too, and `make layout` writes `build/gds/cmp_array.gds`. The 15 comparators
and the two dummies, which copy comparators 1 and 15 with their inputs on ground, stand at a 43 um pitch
in one row of 735 by 34.6 um. Each column holds, from the bottom, the span lines, the span switches, a
ground strap, the first-stage NMOS and span fingers, the `x` bus on metal 1, the first-stage PMOS, the
`vcmp` strap, the second stage and a second ground strap. Outputs leave on metal 2 at the top edge.
First-stage devices keep the schematic's finger counts and have a dummy poly finger at each end.

![low end of the array, dummy and comparators 1 to 3](doc/cmp_array_layout.png)

| Figure (thresholds testbench, tt) | Schematic | Extracted |
|---|---|---|
| largest DNL, no mismatch (dnl_max_lsb) | 0.041 LSB | 0.035 LSB |
| largest DNL over the 30 mismatch samples (dnl) | 0.394 LSB | 0.418 LSB |
| slowest decision at half an LSB (td_max) | 2.32 ns | 2.86 ns |
| effective input capacitance (ceff_pf) | 4.73 pF | 5.41 pF |
| array power (power_mw) | 0.626 mW | 0.648 mW |

The extracted array has a device, with its own mismatch draw, for every finger, so its samples do not
repeat the schematic's one by one. Magic extracts 2.06 pF of wiring capacitance in all, 0.32 pF of it
on `x`. Each stage1 node gains 9 to 15 fF, of which 2.6 to 5.5 fF couples back to `x`. That is the
largest wiring load in a comparator and the likeliest cause of the slower decision, which no run has
yet separated.

The array has a configuration of its own, `signoff/cmp_array.toml` (kind analog), whose testbench
`benches/array.sp` feeds the comparator rail from a 1.40 V bench supply through 2 ohm and sweeps each
threshold at DC, so that nothing undrawn enters its row. In the clean-clone CI run it passed DRC in
KLayout and Magic, LVS (264 devices), extraction (25,435 um2, 2,061 fF of wiring), the layout fault and
its DNL row: 0.348 LSB at worst over the 30 samples on the extracted array (sample 12).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics; `scripts/` holds the generators of the array and regulator sheets and the array's sizes |
| `layout/` | Magic script of the comparator array, built into `build/gds/` by `make layout` |
| `spice/` | the levels above the leaves: divider, regulator, phases, encoder, top level |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks (monitor, thresholds, regulator, divider); the logic bench, reset test and development decks in `benches/logic/` |
| `hokdroop/` | the benches' measurements (Python) |
| `signoff/` | configuration, the copy of the locked limits, and the pending list |
| `crossings/` | configuration of the crossings run, outside CI |
| `tests/` | unit tests of the measurements; planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings |
