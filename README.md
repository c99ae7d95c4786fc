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

The first cut is built from schematics: every analog block is transistors, the logic around them is kit
cells, and the calibration runs as SystemVerilog inside ngspice. Nothing is drawn yet.

## Results

Figures from `signoff run signoff/hokdroop.toml` (verdict SIGNOFF OPEN) on the schematic (junction areas and estimated wire
loads, no layout), at the typical corner (tt, 1.80 V, 27 C) unless the row says otherwise. The run's
full table is `build/signoff/hokdroop/spec/table.md`; rows not met stand in `signoff/pending`.

| Row | Limit | tt | Worst over the corners | Status |
|---|---|---|---|---|
| code centres more than one code off, tt alone (function_typical) | 0 | 0 | | met |
| code centres more than one code off (function) | 0 | 0 | 1 at ff | open |
| enable to first valid code (wake) | 1200 ns | 1064 ns | 1168 ns at ff | met |
| valid high while a trim still changes (valid_after_calibration) | 0 | 0 | 0 | met |
| power-down current (sleep_current) | 2 uA | 0.048 uA | tt only | met, calibration logic's leakage not yet included |
| mid-scale transition error (midscale_error) | ±0.5 LSB | -0.005 LSB | -0.20 LSB at sf | met on the schematic, the array is not yet extracted |
| INL against 1.400 + 0.035 k V (inl) | 1 LSB | 0.30 LSB | 1.94 LSB at ff | open |
| code reversals on the ramp (monotonic) | 0 | 0 | 0 | met |
| comparator rail ripple (ripple) | 3.5 mV | 2.46 mV | 2.77 mV at fs | met |
| analog supply power at 125 MS/s (power) | 3 mW | 2.22 mW | tt only | met, calibration logic stopped, its leakage not included |
| cycles from a full-scale step to the code (step) | 3 | 1.65 | 12 at ff, 3.65 at fs | open |
| the same at 200 MS/s (step_200msps, stretch) | 3 | 1.70 | tt only | met |
| DNL over 30 mismatch samples (dnl) | 0.6 LSB | 0.44 LSB, worst sample | tt only | met |
| regulator phase margin (regulator_stability) | 45 deg | 71.1 deg | 71.1 deg at tt | met |
| regulator start-up (regulator_startup) | 300 ns | 202 ns | 254 ns at ss | met |
| model against transistors (model_agreement) | 0.25 LSB | | | not built |
| model ENOB, 10 MHz sine (model_enob, stretch) | 3.6 bits | | | not built |
| logic bench failures (logic_bench) | 0 | 0 | | met |
| outputs unknown after reset (logic_reset) | 0 | 0 | | met |
| setup and hold slack, routing (logic_setup_slack, logic_hold_slack, logic_route) | | | | not built |

The corners are tt (1.80 V, 27 C), ss (1.71 V, 0 C), ff (1.89 V, 100 C), sf and fs (1.80 V, 27 C).
The failures at ff come from the comparators' span, which grows with temperature faster than the rail
trim can correct; `signoff/pending` gives each open row's reason.

## Running it

The project needs the machine's EDA tools on PATH: `signoff`, ngspice 45 with its `vlnggen` script,
xschem, Verilator and Icarus Verilog, and the sky130A kit under `PDK_ROOT`. `signoff` is the project's
sign-off: its last line gives the verdict, and only `SIGNOFF PASS` is signed off. On a fresh machine,
with those tools installed, two commands do the rest:

```
make monitor    # netlists, calibration library, Python environment, then the monitor bench at tt
make test       # unit tests of the benches' measurements and the encoder check's generator
```

`make monitor` prints each code centre's code (`centre0_code` to `centre15_code`), the wake-up time and
both trims. CI runs `bash .ci/run`, which installs what it uses, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. A whole `signoff run` took 48 minutes of wall time (375 CPU minutes) on 8 cores, above the 30 minutes CI aims at; the whole-circuit benches, each of which calibrates before it measures, take 14 to 25 minutes a corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics; `scripts/` holds the generators of the array and regulator sheets |
| `spice/` | the levels above the leaves: divider, regulator, phases, encoder, top level |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks; the logic bench and reset test in `benches/logic/` |
| `hokdroop/` | the benches' measurements (Python) |
| `signoff/` | configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet, design review, design notes |
