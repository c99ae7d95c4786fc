Design notes
============

Each entry is a failure met while the monitor was designed, with its cause and the fix. Figures come
from schematic simulations with junction areas and estimated wire loads unless an entry says otherwise.

Divider
-------

Calibration charge differed from conversion charge
   The first divider shared the sampling groups' top plates onto ``x`` through share switches and
   sampled on the bottom plates. In calibration the 2-unit groups switch every cycle, while in
   conversion they sit on ``x`` as static ground capacitors. The channel charge of their share and
   reference switches therefore reached ``x`` in one mode only. With the reference on 16 units, ``x``
   came out 4 to 18 mV (0.3 to 1.3 LSB) above the rail it stands for, worse at ff and 100 C. An
   early-opening bottom-plate switch does not help here, because the charge that reaches ``x`` is the
   whole charge of the top node, injection included. The fix was a change of scheme. Every top plate
   now stays on ``x``, and the groups are driven on their bottom plates: to ground during a short reset
   pulse, then to the rail or the reference for the rest of the cycle. The only switch on ``x`` is its
   reset, which opens while everything is at ground, so its charge is the same in both modes.

Reference switch still on when the share switch closed
   In the first scheme the reference switch of the rail group was driven by a 16 um device on the
   rail. Its gate was still at 0.25 V when the share phase began, so the reference kept feeding the
   plate and ``x`` read 35 mV high in calibration. Stronger drivers and an earlier turn-off removed it.
   The scheme change above later replaced this timing altogether.

Diode-limited gate starved the rail switch
   To keep the rail switch within 1.95 V at a 1.96 V rail, its gate was pulled down through a
   diode-connected device. The gate settled near 0.55 V instead of 0.1 to 0.2 V, and at ss and a
   1.40 V rail the plate reached only 1.21 V in the sample time. The gate is now pulled to ground. The
   switch sees 1.96 V from gate to source at the very top of the rail range, which stands as an open
   rating item.

Reset released while the plates still discharged
   The plate grounds turned on late in the reset pulse, so at ff the plates were still discharging
   through ``x`` when its reset opened. ``x`` was released 40 to 60 mV below ground, by an amount that
   depended on each group's discharge and so on the mode: 20 mV of calibration error at ff. The inputs
   now open first, then the ``x`` reset closes, then the plate grounds. The ``x`` reset was widened to
   3 ohm, the rail group's ground cascode to 480 um, and the pulse lengthened, which leaves at most
   0.2 LSB between the modes (ff, 16 units; 0.04 LSB at tt).

Bottom-plate driver too weak
   A nand2_4 drove the 0.4 pF of bottom-plate switch gates. In a 0.4 ns window it reached only 1.08 V.
   The plate grounds now have an and2 followed by a buf_16.

1.8 V devices across the rail
   The plate is grounded in every reset while the rail is up, so the rail switch, its driver and the
   reference switch (well and off level on vrail, with a floating cascode node in its driver) saw up
   to 2.04 V at ff. The rail switch is now two 400 um g5v0d10v5 PMOS with a g5v0d10v5 driver, and the
   reference switch has its well and off level on vdda and reaches the plate through a native 3.3 V
   cascode. A g5v0d10v5 device could not serve as that cascode, because it passes 1.2 V from the
   existing supplies only at 740 ohm per 100 um at ss, against 34 ohm for the native device.

Switched native cascode coupled the plate into its driver
   With the native device's gate on the reference switch's control, the plate's reset edge coupled
   through its overlap capacitance and put 2.06 V across the new driver inverter at ff. The native
   gate is now tied to vdda.

Thick-oxide rail switch opened after the plate grounds closed
   Driven from an and2_4, the rail switch opened at 1.12 ns at ff, after the plate grounds at 0.98 ns,
   and the modes differed by 0.115 LSB. The switch is now driven from a nand2_4 and two inv_16, its
   driver pull-up is larger and the x reset closes after a clkdlybuf4s25, which brought the modes to
   0.030 LSB. The thick-oxide switch is slower at ss and 0 C (0.78 mA per 100 um in saturation
   against 6.75 mA for pfet_01v8), so the plate's settling margin at ss fell to 0.61 ns.

Reference and low rail unsettled at the capture edge at ss
   With the kit cells' layout parasitics (see Benches) the reset pulse and the delay chain behind it
   close the rail and reference switches 4.69 ns after the clock at ss instead of 3.54 ns. The
   reference path, through the 20 ohm source, the lvt switch (27 ohm at ss) and the native cascode
   (17 ohm), settles with a time constant of about 0.6 ns and was still rising at the capture edge:
   the divider testbench read -0.295 LSB between the modes at ss. The thick-oxide rail path at a
   1.44 V rail was short as well, +0.325 LSB for 12 units against that rail. The pulse built from
   the kit's delay cells lasted 1.77 times as long at ss as at ff, while the plates' discharge, which
   sets it, takes about 1.3 times as long, so a pulse long enough at ff wasted most of a nanosecond
   at ss. The pulse now comes from an own cell of six skewed inverters whose slow devices are 0.9 um
   long, so that their current follows mobility: the pulse lasts 1.66 ns at ss, 1.36 ns at tt and
   1.22 ns at ff. The plate grounds close two buffers and open one buffer earlier. The switches now
   close about 3.6 ns after the clock at ss, and the divider testbench reads -0.038, 0.008 and 0.014
   LSB at ss, tt and ff (``signoff sim``), and a copy of it run by hand with 12 units against 1.44 V
   reads -0.010 LSB at ss (array extracted, kit cells with their layout parasitics). Because the
   cell's current follows mobility, the pulse is longest hot: at ss, 1.71 V and 100 C the divider
   testbench reads -0.062 LSB (``make crossings``), which stands open.

   Measured on the way, in the divider testbench at ss: wider switches alone (twice and four times
   the lvt switch and the cascode, with a driver for the larger gate) reached only -0.078 and -0.070
   LSB, since the 20 ohm source and the group's charge remain, and a four times wider gate behind the
   old driver gave -0.22 LSB because the switch opened later. Twice the switch and cascode with the
   fourth kit delay cell removed and one buffer fewer gave -0.035 LSB, but doubled the off switch's
   leak from the rail into ``vref`` while converting at the top of the range (+0.092 LSB for 16 units
   against 1.92 V at ff, against +0.046), left the low end at +0.284 LSB, and the monitor at ss then
   read 3.7 cycles for the upward step and 0.97 LSB of INL. Removing a further kit delay cell moved ff
   to +0.14 LSB, since the plates no longer emptied, and ``rf`` from a three-input NOR, to skip two
   stages, gave +0.053 LSB at ff through its slow stacked pull-up. An ``rf`` driver with four times
   the output width gained 0.007 LSB at ss but closed the reference switch before the regulator's
   hold switch had opened at ff, so the held reference took in the reference's droop, and it was
   taken out again.

Offset trim switched after the x reset had let go
   The calibration logic's outputs reach the phases block 2.6 ns after its clock at the slow Liberty
   corner (ss, 100 C, 1.60 V), and the offset trim's buf_1 and inv_1 took about 1 ns more to swing
   the bank's 30 and 60 um switch gates. A trim word that reaches the bank after the x reset has let
   go puts the switches' charge on ``x``: with the shorter pulse, a change from 31 to 32 and back at
   that arrival left 0.09 and 0.23 LSB. Bits 2 and 3 now have buf_2 and inv_2 drivers and bits 4 and
   5 buf_4 and inv_4, which cross in 0.22 ns at the slow corner, the x reset lets go a buffer after
   the pulse ends, and the flow times the outputs against the x reset's release less those 0.22 ns.
   Switched 0.2 ns before the release, the bank still leaves 0.07 and 0.13 LSB, and 1.1 ns before it
   0.01 LSB, so the residue stands open (``trim_settling``).

Comparators
-----------

The paper's second stage stopped short of the rails
   With the diode-connected devices in series with the second inverter, as in the variable switching
   voltage comparator, comparator 8 at tt and a 1.40 V rail gave 0.41 V at the capture edge for +7 mV
   and 0.31 V for -7 mV, and the capture flip-flop read 0 both times. Each diode-connected device now
   has a switch across it, gated by the stage input, and the output reaches 1.388 V and 0.009 V in
   1.97 ns.

Mismatch slope of the lvt PMOS
   The plan took 13.9 mV um for pfet_01v8_lvt. Monte Carlo runs of the kit's models gave 8.2 to
   9.1 mV um for the lengths used (0.35 to 1 um), and 5.44 for nfet_01v8_lvt. The first stages are
   sized with the measured slopes, and their sigma was taken from 200 samples of each comparator.

Decision at the lowest comparator rail
   At a 1.20 V comparator rail the first stages at ss and sf no longer reach a decision within the
   evaluation (9 of 15 undecided after 5.5 ns at ss). It stands open with the span of the thresholds.

Rail trim alone could not restore the span
   The end-threshold ratio needs a comparator rail from 0.96 V (ff, 100 C) to 1.64 V (ss, 0 C), and
   the rail trim gives 1.20 to 1.60 V. At ff the first cut's calibration stopped at rail code 0 with
   one code centre two codes off and 1.95 LSB of INL. Each comparator except comparator 8 now has a
   2-bit span code of switched first-stage fingers, weighted by its distance from mid-scale, which
   moves the rail code that restores the ratio by 16 to 19 codes a step.

Off PMOS span fingers slowed the decision
   The plan placed PMOS fingers below mid-scale. A PMOS finger switched off in its source stays joined
   to the first-stage output, so the reset step of ``x`` couples through its gate into that output
   and its floating source dumps charge there. The worst decision time at tt went from 2.14 to
   2.99 ns, and 4.5 ns for one comparator at code 0. Every finger is now NMOS, and the comparators
   below mid-scale take the complements of the span bits, so that their fingers turn off as the code
   rises.

Binary fingers crowded the upper span codes
   The threshold follows the logarithm of the first stage's width ratio, so binary fingers put span
   codes 2 and 3 within about 3 rail codes of each other. Each comparator now has three fingers
   behind parallel, single and series switches, a thermometer code, with uneven threshold steps of
   -25, +20 and +35 mV at the end comparators, because equal steps gave rail steps of 15, 19 and 31
   codes.

Drain lines beside the x bus
   In the first drawn array the first-stage drain lines ran 0.37 um from the gate lines under the
   x bus, and extraction gave 88 fF between x and the fifteen stage1 nodes. They now run along the far
   edge of the diffusion, which leaves 63 fF.

Second stage beyond the span switches
   In the first floorplan stage1 climbed 25 um on metal 2, past the switches and span lines, to
   reach the second stage, which put 11.7 fF on comparator 8's stage1 and a slowest decision of
   2.96 ns at tt against 2.32 ns on the schematic. The second stage now sits above the first-stage
   PMOS and shares its n-well and vcmp strap, so stage1 carries 9.2 fF and the slowest decision is
   2.86 ns.

Regulator
---------

600 pF did not meet the ripple limit
   Besides its average current (0.42 mA at tt, 0.69 mA at ff) the array couples about 2 pF of
   comparator gate capacitance into the rail when ``x`` steps, which gave 4.4 mV of ripple on 600 pF at
   tt. A dummy load would not remove the coupling, so the output capacitance is 1.48 nF of MIM stacked
   over MOS capacitance.

Drain and source squares
   Setting nrd and nrs to 0.29 over the finger width instead of 0.29 over W cut the pass device from
   12 mA to 2.8 mA. Every device uses 0.29 / W.

Pass-device leakage at ff and 100 C
   With L of 0.35 um the pass device leaked more than the feedback string drew at light load, and the
   rail ran 140 mV high. L is 0.5 um and a 60 uA bleed resistor loads the output.

Start-up overshoot at ss
   A 320 um pass device on 250 uA of tail current slewed its gate slowly, and the overshoot drained only
   at the load current: 306 ns to settle. A 256 um pass device on a 33 uA bias settles in 251 ns.

Sink count against the corners
   The sink's discharge rate spreads by 1.3 times over the corners, so a fixed count either stops short
   or fights the pass device. At one cycle a code the final approach is set by the loop, and the
   settling takes up to 18 cycles at ff, which the calibration now waits.

Stacked capacitors wired for a short
   cap_mim_m3_1's top plate is metal 4, which is also cap_mim_m3_2's bottom plate. The first
   schematic put ``vcmp`` on the top plate of both, so the stack as drawn would have joined ``vcmp``
   to ground through the shared metal 4. ``vcmp`` is now on the shared metal 4 (the lower capacitor's
   top plate and the upper one's bottom plate), with metals 3 and 5 on ground.

Loop-gain probe inside the product
   The first regulator netlist held a 0 V source and a 0 A source between the tap tree and the
   amplifier input, so every whole-circuit run carried two ideal elements that no layout can match.
   The tap tree output and the amplifier input are now two ports of the regulator that the top level
   joins with one net, and the regulator testbench places its probe between them.

Hold pulse too short for start-up at ss
   Driven with the product's phase timing, the reference hold switch conducts only during the 1.2 ns
   plate-ground pulse of each cycle, not for half of it, and the held reference ramps more slowly after
   enable. Start-up to code 31 took 302 ns at ss (limit 300 ns) and 278 ns at sf with an 8 um hold
   switch. The switch is now 24 um: 262 ns at ss.

Load regulation moved comparator 15 after the upward step at ss
   At ss the comparator rail sat 8.1 mV higher after 24 cycles at code 0 than at code 15 (1478.5
   against 1470.4 mV, trims 21 and 0), because the regulator's output resistance is 25 to 90 ohm
   over the array's load range and its loop gain at the pass gate is 20 to 160. Comparator 15, 0.28
   LSB high after calibration, read code 14 for 4.7 cycles after the upward full-scale step until the
   rail had fallen back; at 200 MS/s, with code 0 held for a shorter time, the step took 1.75 cycles.
   Three changes to the regulator were simulated in the regulator testbench at ss, tt and ff. A wider
   input pair (32 um), a 96 um mirror at 0.42 um and 30% more output capacitance cut the output
   resistance from 87 to 29 ohm at worst, but start-up at ss took 326 ns and a downward trim move
   settled in 160 ns, because the sink count no longer matched the capacitance. The same amplifier
   without the extra capacitance left 48.7 degrees of phase margin at tt and 296 ns of start-up at
   ss. A 0.35 um mirror gave 58 degrees but a systematic offset of 28 mV at ff, which put code 31
   outside its start-up band. None met both regulator rows with margin, so the amplifier is
   unchanged. With the array extracted and the rail group on thick-oxide devices the step at ss took
   1.7 cycles in the clean-clone CI run (trims 26 and 20, span 0), but the load regulation behind it
   stands open. A pass gate driven through a buffer, or a start-up device that
   is on only while the pass gate is saturated low, is the next step.

Logic
-----

Delay cell failed the model check
   sky130_fd_sc_hd__dlygate4sd3_1 stops every simulation at ss and 0 C: one of its hvt devices falls in
   a bin whose BSIM parameters fail the model check (Pclm negative). The reset pulse uses
   clkdlybuf4s50_1, which simulates at every corner.

No reset in the first calibration run
   Verilator and d_cosim are two-state and event driven, so a run that starts with enable low sees no
   reset edge. The calibration started with the rail code at 0. The logic now holds its reset values
   until the two-flop release of reset has finished.

Mode outputs changed in the middle of an evaluation
   The calibration logic first set the group selections on the falling edge, as the share and sample
   phases of the first divider needed. With the bottom-plate drive the falling edge lies inside the
   evaluation, so the selections now change on the rising edge, inside the reset pulse.

Measured slope taken from too short a move
   The end-point difference is a whole number of trim steps. After a first rail move of a few codes the
   measured slope could be wrong by half a step a code, and the second move overshot. The measured
   slope is used only after a first move of 8 codes or more (logic bench sweep: 2 misses in 217 cases
   against 5).

Logic bench held the span to a whole step
   The logic bench first required the rail trim to leave less than one offset step of span error. The
   end-point difference is itself a difference of two truncated searches, so up to about 1.3 steps is
   inherent, and with the measured threshold sensitivities ten cases failed at 1.0 to 1.7 steps. One
   step of span error moves the end transitions by 0.05 LSB, so the bench now holds the residual to the
   plan's budget for the span trim's resolution, 0.17 LSB at transitions 1 and 15.

Settle wait fixed at the slowest move
   The calibration waited 18 cycles after every rail move, which gave 1168 ns from enable to valid at
   ff. At ff the sink draws about 18 mV a cycle against 12.9 mV a code, so a downward move
   undershoots, and a one-code move still needs 9 cycles after the sink. The waits now follow the
   move's size and direction, from a rail-move deck at ff and ss (``benches/logic/rail_moves.sp``),
   and the first move only needs the rail within 3 mV. The secant step is worked out in the last
   cycle of the end-point searches for both outcomes of the last bit, and the measured slope, which
   would now include a span step, is no longer used.

Logic bench regulator faster than the transistors
   The logic bench's regulator model sank 10 mV a cycle, less than one code, and settled with a
   2-cycle time constant. Downward moves then ended above their target and drifted down. The model
   is refitted to the rail-move deck at ff (5.5-cycle time constant, slew above 20 mV of error, sink
   of 18 mV a cycle).

Icarus rejects array parameters
   Icarus 13 rejects packed and unpacked array localparams, so the calibration's wait tables are
   flat vectors of 6-bit fields.

Slow full adders in the flow
   With the kit's full-adder cells the setup slack after synthesis was -10.6 ns at the slow Liberty
   corner, because the carry ripples slowly there. The flow now lets ABC build the adders
   (``ADDER_MAP_FILE`` empty), which gave -6.0 ns. Swapping the arithmetic operators kept the
   32-bit adders as separate blocks and gave -27 ns.

Rail move missed the clock at the slow corner
   The codes and quotient registered at the end of the end-point searches fed, in one cycle, the rail
   target, a search over the four span codes, the clamp, the move size and the settle table, about 45
   cells and 15 ns at ss_100C_1v60, and the secant step before it missed by about 4 ns. The step is
   now looked up in a table built at elaboration, the move is registered one cycle ahead (clamped rail
   code, span code, clamp flag), the first move's span choice compares the quotient with fixed bounds
   because that move always starts from the nominal trims, and the end-code test runs on the
   registered codes in the cycle after each search. Setup slack at the slow corner went from -6.26 to
   +0.40 ns for one extra cycle a round. The logic bench's worst case rose from 133 to 135 cycles to
   valid, at its limit.

Fast-corner outputs left unrepaired
   Given only the slow corner's end of the reset pulse, the flow left a trim output 0.03 ns late at
   the fast corner, where the pulse ends after 1.25 ns. Each corner now has its own output figure.

Model
-----

Model rail taken from a DC operating point
   The first model took the comparator rail at each code from an operating point with the array
   loaded at mid-scale. In the clocked regulator the reference hold and dummy load switch every cycle,
   and in conversion the array's mean load is not its load at comparator 8's trip point, so the rail
   in the transistor ramp sat 12 mV higher at code 13 and every transition read 0.36 to 0.63 LSB above
   the model (0.47 LSB RMS at tt, against 0.25). The rail now comes from a clocked run of the
   regulator on a resistor that draws the array's mean current while converting at mid-scale, which
   took the same comparison, at the same trims, to 0.31 LSB RMS.

Comparators captured before they had decided
   The thresholds come from DC sweeps, but a comparator is captured 3.55 ns after x is released, so x
   must pass its DC trip point by the overdrive that decides in that time, 3.4 to 4.7 mV at x at tt
   for comparators 8, 1 and 15. The model bench finds it by bisection on a stepped x for those three
   comparators and adds it, interpolated, to every threshold. On the model's own trims at tt (ratio
   28, rail 12, span 1) the transistor ramp then read 0.10 LSB RMS from the model, 0.18 LSB at worst
   (signoff sim of the model testbench at tt). The divider deck holds each state for one cycle; with
   two cycles a state ``x`` differed by up to 1 mV (0.07 LSB) in some states at tt, which the model
   keeps as an error.

Calibration residual beyond the limits once undecided decisions may flip
   The model's calibration took every comparator decision at the overdrive that decides by the
   capture edge, so it gave one set of trims a corner. The model now also lets each decision whose
   ``x`` lies within that overdrive of the DC trip point, on either side, go both ways, and follows
   every branch. At tt the searches then reach 24 trim sets over 214 decision paths, with an INL of
   up to 1.26 LSB (offset 34, rail 8, span 1) and a mid-scale error of up to +0.76 LSB (32, 10, 1),
   where the model's own trims (28, 12, 1) give 0.29 and +0.15 LSB. At ss the comparators need 8.9
   to 12.8 mV at ``x``, two to three offset steps, so the end-point difference and with it the rail
   code spread from 7 to 31: 128 trim sets, an INL of up to 3.28 LSB, and 104 of 9,584 paths end in a
   failed calibration. Counting only ``x`` above the trip point as undecided still gives 0.78 and
   +0.46 LSB at tt and 2.02 and +0.97 LSB at ss. Both rows stand open.

Transition levels moved with the logic around the capture flip-flops
   Reading the model's transistor ramp straight from the capture flip-flops, with the encoder, output
   register and output buffers left out, moved 6 of the 15 transition levels at tt down by one
   conversion (4.4 mV) on the same rail samples, and the comparison with the model went from 0.100 to
   0.078 LSB RMS. The capture edge moved by 3.5 ps only, but ``x`` late in each evaluation differed by
   0.02 to 0.9 mV between the two runs, within ngspice's default relative tolerance (0.1%, about 0.6
   mV at ``x``). A comparator whose output is still rising at the capture edge is then captured one
   conversion earlier or later. With the ramp centred on the model's levels the figure reads 0.076
   LSB RMS, and 0.085 LSB with the ramp moved by half a step, so it carries a spread of about 0.02 LSB
   from the solver and the ramp's sample points.

Benches
-------

Kit cells simulated from their bare netlists
   Every testbench took the sky130_fd_sc_hd cells from the kit's SPICE netlist, which has no
   junction areas or wiring, so the cells ran faster than their extracted layouts: in the divider
   testbench at ss the reset pulse lasted 1.85 ns with the bare cells and 2.57 ns with the extracted
   ones. Every testbench with a reset pulse built from them therefore saw a longer evaluation than
   the circuit has. The configurations now name each kit cell with its extracted layout, and the
   model testbench takes them from signoff's netlist. The array's configuration keeps the bare cells,
   which stand there only as DC loads and static span drivers of a DC sweep.

Logic model delays from the bare kit cells
   With the layout parasitics the output register's clock to a code pin grew from 367 to 415 ps
   rising and from 360 to 463 ps falling, against the logic model's delays, which had been fitted to
   the bare cells. The model's register delays were refitted (rise 88 ps, fall 104 ps after a 143 ps
   clock delay), and the encoder check at tt then reads the model within 4 ps of the kit cells on the
   code pins. The encoder check's supply estimate rose from 16.5 to 32.6 uW, since the wiring of
   the kit cells now switches with them.

Results table refused a testbench of kit cells alone
   Once the kit cells were named with their extracted layouts, signoff marked the encoder check's
   netlist "configured", since that deck holds kit cells and no schematic of the project's, and the
   results table script knew that mark only for command benches, so ``make datasheet`` refused the
   clean-clone run at commit 0f92789. A deck's view now names the kit cells wherever it instantiates
   one that the configuration extracts, and a configured deck without them still stops the script.

Command runs without the kit's start-up file
   The model testbench runs ngspice itself, and its first divider deck stopped on the native
   nfet_03v3_nvt ("could not find a valid modelname"), because signoff writes its .spiceinit only
   for its own decks and the binning of the kit's devices needs ``ngbehavior=hsa``. The testbench now
   writes the kit's spinit into each run folder and points ngspice at it. It also copies the standard
   cells that its decks name from the kit, since a command is handed only the project's cells.


Mismatch samples solved every DC point from scratch
   In HSPICE compatibility, which the sign-off sets, ngspice solves every DC sweep point from a fresh
   operating point, about 130 Newton iterations a point. The thresholds and array testbenches drop
   the flag once the netlist is read and source an empty command file, so that each point starts
   from the one before. Thresholds and DNL are unchanged to six digits, and the 30 samples take 17
   CPU minutes instead of about 37.

Calibration at tt on a decision edge
   A 1 ns step cap, device bypass, gear integration or linear capacitors in place of the output load
   buffers each moved the trims at tt from 31/11 to 33/9, where INL is 0.65 LSB instead of 0.46 and
   centres 1 and 2 read one code low. The calibration's result at tt depends on solver detail, so the
   monitor testbench keeps its settings, and the margin of the decision stands open.


Hold switch open in the regulator's small-signal analyses
   When the regulator testbench took the product's hold timing, its hold drive became a pulse that
   starts low, so the operating point of the loop-gain and noise analyses had the hold capacitor
   floating, and the loop gain at heavy load crossed 0 dB at 0.6 MHz instead of 3.7 MHz. The hold
   drive now has a DC value at vdd, so the switch is closed in .op, .ac and .noise as it is, on
   average, in the product.

A failed start-up gave no figure
   With the amplifier inputs swapped the comparator rail never comes within 3.5 mV of a final value,
   the start-up measure found no crossing and the run gave no figure at all. The measure now starts
   from -1, which its failure keeps, and the testbench then reports 10 us, so a broken loop fails the
   row instead of voiding the run.


XSPICE slowed every whole-circuit run
   ngspice sets the truncation tolerance to 1 whenever an XSPICE device is present, which multiplied the
   time steps. The whole-circuit decks set ``xtrtol`` to 7 and use the KLU solver; the convert bench at
   tt then took 14.7 minutes.

Code centre read on a passing ramp
   The convert post script first took the last instant at which the rail source sat at a code's centre.
   The final return from the top centre to mid-scale passes through two centres within one sample, so
   two centres were read at the wrong time and counted as errors. A centre is now the longest stretch of
   at least two clock periods at its level.

Power-down current read during the comparator rail's discharge
   After enable falls, the comparator outputs pass through mid-rail at the capture flip-flop inputs
   while the comparator rail discharges, and the supply current peaks at about 50 uA. With the larger
   output capacitor and the span fingers the rail takes about 280 ns to discharge, and a window from
   200 ns read 0.22 uA at tt. The power-down current is now averaged over whole clock cycles from
   300 ns after enable falls, where it reads 0.02 uA at tt.

Looser solver settings gave false codes
   To shorten the monitor testbench, an XSPICE truncation tolerance of 14 with a 1 ns step cap
   halved the time points but moved both trims by a code and gave false codes on the ramp. A 1 ns
   cap alone also moved the trims, and chgtol of 1e-13 or xtrtol of 28 changed calibration
   decisions. The testbench keeps xtrtol at 7 and a 100 ps step with no cap.

Larger time steps did not shorten the model's ramp
   ngspice takes the 100 ps print step of the transistor ramp as its largest time step as well. With
   a cap of 400 ps or 1 ns the ramp at tt took 617 and 588 CPU seconds, run side by side, against 538 s
   for the 100 ps step in a run just before on the same shared machine. The 1 ns cap cut the time
   points from 20,122 to 16,031, but each cost more, and it moved one transition by a ramp step (model
   against transistors 0.097 LSB RMS against 0.076). The ramp keeps the 100 ps step.

Upward step measured from an unsettled comparator rail
   At fs the comparator rail sits 13 mV higher at code 0 than at code 15 and settles with a time
   constant of about 5 cycles. Held at code 0 for only 6 cycles, the rail had not risen, and the
   upward step took 1.65 cycles where a settled rail gives 3.65, because the raised rail lifts
   comparator 15's threshold past the code 15 centre until it settles. Code 0 is now held for 24
   cycles ahead of the upward step. The cause, the rail's load regulation, stands open.

One missing part voided every figure
   When the monitor's post script exited on one part it could not measure, signoff discarded every
   figure of the run. A part that cannot be measured now leaves only its own figures out.


Code centres read from the ramp
   The monitor testbench held the rail at each of the 16 code centres for three cycles, 384 ns of the
   run. Each centre now reads the code of the ramp conversion whose sampled rail lies nearest it, within
   half of the 2.24 mV step. On the same tt record the two readings differed only at centre 2 (code 2
   on the held level, 1 on the ramp), both within one code.

Branch on the clock rate voided the kit's parameters
   With the 200 MS/s stimulus written as an .if block, ngspice stopped at the kit's capacitor models
   with their parameters undefined, and .param lines inside either branch took effect whatever the
   condition. The deck now branches by parameter expressions alone, with one rail source.

Steps at 200 MS/s moved to another clock phase
   Without the ramp, the first 200 MS/s deck placed both steps 0.1 periods after a rising edge instead
   of 0.4, and the step read 2.0 cycles instead of 1.7. The steps now keep the phase that they have at
   125 MS/s.

Encoder check with the logic model on a reduced truncation tolerance
   The XSPICE devices of the logic model set trtol to 1, and with the default solver the check took
   577 s at tt. KLU and xtrtol of 7 brought it to 506 s, and a 400 ps step cap in place of the 50 ps
   output step, which every edge of the stimulus interrupts, to 233 s, with no miss in any run.

Wider step cap saved no time in calibration
   On a deck that stops after calibration, a 200 ps step cap in place of 100 ps cut the accepted time
   points by 13% but rejected 8% more and took 2% more CPU time, with the same trims and wake time and
   a comparator rail shift across valid of 1.74 against 1.88 mV. The monitor keeps 100 ps.

Merged fingers moved the thresholds at the skew corners
   The first merged netlist of the array gave each device its summed width with nf set to the finger
   count. The kit scales the corner shift of the threshold voltage with the instance width, not with
   the width of a finger, so at sf and fs the trip points of comparators 1, 8 and 15 moved by 2.8 to
   4.0 mV at ``x`` against Magic's netlist, and at ss thr15 moved by 3.9 mV on the rail. Each merged
   device now keeps the finger's width and counts its fingers with ``m`` and the kit's ``mult``, which
   also scales its one mismatch draw by the whole gate area. The array testbench then gives Magic's
   thresholds and DNL exactly at tt and ss (thr15 1.77712 V and 0.254 LSB at ss).

Extraction refused the file that it was about to build
   ``signoff extract`` reads the configuration whole and refused it while the merged netlist that its
   ``extracted`` key names did not exist yet. The key is now an entry of ``[vars]``, which ``make
   extract`` empties for the extraction.

Width typo no longer reached the model
   signoff simulates the project's own extraction only where it matches the schematic, so a width
   typo in the size table that reached the layout alone left the model testbench on a netlist that
   was refused or stale. The size table feeds the schematic writer and the layout script alike, so
   the fault's build now rebuilds both, and model_dnl reads 2.10 LSB on the patched copy.

Regulator start-up bench without its sink driver
   Split from the rail-move transients, the short regulator bench first left the sink input
   undriven. The operating points failed and the light-load loop-gain cases gave no crossing (-180
   deg), which the bench reports as such. The sink driver is back with a constant input.

Thresholds from a ramp needed a step limit
   A transient ramp of ``x`` over the whole array replaces the coarse and fifteen fine DC sweeps.
   Without a step limit ngspice took 5,000 points at the print step, and a loose limit let the
   interpolation across a transition of about 1 mV miss by up to 1.4 mV. A 40 us ramp with the step
   held to 0.5 mV of ``x`` trails the DC grid by 0.035 to 0.066 mV at tt, under 0.005 LSB, and a 20 us
   ramp with 1 mV steps missed by up to 0.22 mV.

Divider testbench at a wider time step
   The divider testbench's capture flip-flops became their pin capacitances with no change in any
   figure (mode difference 0.01261 LSB, ratings 1.85051 V at tt), at two thirds of the CPU time. A
   100 ps step cap in place of 20 ps halved the time again but moved the mode difference to 0.0199 LSB
   and read the ratings 4.6 mV lower, since the largest voltage across a pair is a peak that coarser
   steps miss. The testbench keeps 20 ps. The model testbench's divider sweep runs at 100 ps, and
   against a 20 ps run of the same deck its ``x`` levels differ by up to 1.0 mV at tt.

Own switch drivers took more time points
   The own switch drivers, one multi-finger device a side with junction areas, replace 228 kit-cell
   devices in the phases. Over the first 500 ns of the monitor at tt, with the kit-cell encoder in both
   runs, they raised the accepted time points by 8% and the rejected ones by 44%, around the edges of
   the rail switch, the x reset and the plate grounds, and the run took 378 s against 425 s with the
   kit cells (that run shared the machine with more simulations). Every phase edge stayed within 45 ps
   of its time with the kit cells.

Logic model's input bridges add time points
   Each threshold crossing at an input bridge of the encoder's logic model queues an event that the
   analog solver must reach, about 1.75 time points a crossing in a small deck. With the clock crossing
   twice a cycle, the monitor at tt took 4.5% more time points over its first 500 ns than with the
   kit-cell encoder. Equal bridge thresholds did not change the count.

INL and mid-scale moved by one ramp step at tt
   With the encoder as logic, the own drivers, the centres read from the ramp and the merged array
   together, the monitor at tt kept its trims (30/10/1) and wake time (852 ns), but INL went from
   0.651 to 0.587 LSB and the mid-scale error from 0.115 to 0.051 LSB. Both moved by 0.064 LSB, one
   ramp step of 2.24 mV, at transitions 1, 5, 8 and 10. The levers were not run one at a time over
   the whole deck, so the cause is not separated between the circuit changes and the ramp starting
   384 ns earlier. The run-to-run spread of these figures has not been measured. Power reads 2.434 mW
   against 2.430 mW, since the encoder check's estimate (16.5 uW) is above the 12.1 uW that the kit
   cells drew in the earlier transistor run.
