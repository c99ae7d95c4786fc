# draws cmp_array from scripts/cmp_array_sizes.txt and writes build/gds/cmp_array.gds;
# run from the project root by make layout

set root [pwd]
set columns {width_n length_n fingers_n width_p length_p fingers_p
    width_1 fingers_1 width_2 fingers_2 width_3 fingers_3 length_f}

# comparator sizes
set sizes {}
set file [open $root/scripts/cmp_array_sizes.txt]
foreach line [split [read $file] "\n"] {
    if {[llength $line] == 0 || [string index [lindex $line 0] 0] eq "#"} continue
    set size {}
    foreach key $columns value [lrange $line 1 end] {
        if {$value ne "-"} {dict set size $key $value}
    }
    lappend sizes $size
}
close $file
if {[llength $sizes] != 15} {error "cmp_array_sizes.txt holds [llength $sizes] comparators, not 15"}

# contact and gate rules (um)
set contact 0.17
set to_gate 0.055
set end_diff 0.06
set strip [expr {$contact + 2 * $to_gate}]
set end_strip [expr {$to_gate + $contact + $end_diff}]
set dummy_space 0.1

# Switch fingers are drawn up to 12 um wide, so fewer than the schematic's. Their total width is
# the schematic's, which LVS compares once parallel fingers are merged.
set switch_height 12.0

proc grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}

proc vertical {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
    via1 $x $y1
    via1 $x $y2
}

# contacts in a row along a horizontal bar, alternating with mcon where both are asked for
proc contacts {type x1 x2 y {second ""}} {
    set step [expr {$second eq "" ? 0.4 : 0.36}]
    set count [expr {int(($x2 - $x1 - 0.2 - 0.17) / $step) + 1}]
    set start [expr {($x1 + $x2 - ($count - 1) * $step - 0.17) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * $step}]
        set layer [expr {$second ne "" && $i % 2 ? $second : $type}]
        rect $layer $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

proc fet_length {length fingers} {
    global strip end_strip
    return [expr {$fingers * $length + ($fingers - 1) * $strip + 2 * $end_strip}]
}

# One transistor of nf fingers along x from x0, gate-side diffusion edge at y0 and the fingers
# reaching up (side 1) or down (side -1) from it; the gate bar lies on the other side. Even
# strips join on the far bar, odd strips on the drain line, drain_offset from the gate-side
# edge. Returns the poly and diffusion x ranges and the y of the gate, drain and far lines.
proc fet {kind x0 y0 side width length fingers {dummies 0} {drain_offset 0.21}} {
    global strip end_strip to_gate contact end_diff dummy_space
    set width [grid $width]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set gate [expr {$kind eq "n" ? "nfetlvt" : "pfetlvt"}]
    set dc [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set x1 $x0
    set x2 [expr {$x0 + [fet_length $length $fingers]}]
    set ya [expr {$side > 0 ? $y0 : $y0 - $width}]
    set yb [expr {$side > 0 ? $y0 + $width : $y0}]
    rect $diff $x1 $ya $x2 $yb

    # fingers and dummies reach into the gate bar and 0.13 past the far edge
    set bar_near [expr {$y0 - $side * 0.25}]
    set bar_far [expr {$y0 - $side * 0.68}]
    set far_edge [expr {$y0 + $side * $width}]
    set cap [expr {$far_edge + $side * 0.13}]
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$x1 + $end_strip + $i * ($length + $strip)}]
    }
    set poly_x1 [expr {$x1 - 0.05}]
    set poly_x2 [expr {$x2 + 0.05}]
    if {$dummies} {
        set left [expr {$x1 - $dummy_space - $length}]
        set right [expr {$x2 + $dummy_space}]
        rect poly $left [expr {min($bar_far, $cap)}] [expr {$left + $length}] [expr {max($bar_far, $cap)}]
        rect poly $right [expr {min($bar_far, $cap)}] [expr {$right + $length}] [expr {max($bar_far, $cap)}]
        set poly_x1 $left
        set poly_x2 [expr {$right + $length}]
    }
    foreach gx $gates {
        rect poly $gx [expr {min($bar_far, $cap)}] [expr {$gx + $length}] [expr {max($bar_far, $cap)}]
        rect $gate $gx $ya [expr {$gx + $length}] $yb
    }
    rect poly $poly_x1 [expr {min($bar_near, $bar_far)}] $poly_x2 [expr {max($bar_near, $bar_far)}]
    set gate_y [expr {$y0 - $side * 0.465}]
    rect li $poly_x1 [expr {$gate_y - 0.135}] $poly_x2 [expr {$gate_y + 0.135}]
    contacts pc $poly_x1 $poly_x2 $gate_y mcon
    rect metal1 $poly_x1 [expr {$gate_y - 0.165}] $poly_x2 [expr {$gate_y + 0.165}]

    # diffusion contacts, even strips joined on the far bar
    set far_y [expr {$far_edge + $side * 0.385}]
    set drain_y [expr {$y0 + $side * $drain_offset}]
    set cy1 [expr {$ya + $end_diff}]
    set cy2 [expr {$yb - $end_diff}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set cx [expr {$i == 0 ? $x1 + $end_diff : [lindex $gates [expr {$i - 1}]] + $length + $to_gate}]
        rect $dc $cx $cy1 [expr {$cx + $contact}] $cy2
        rect li $cx [expr {$cy1 - 0.08}] [expr {$cx + $contact}] $cy1
        rect li $cx $cy2 [expr {$cx + $contact}] [expr {$cy2 + 0.08}]
        if {$i % 2 == 0} {
            set inner [expr {$far_edge - $side * $end_diff}]
            rect li $cx [expr {min($far_y, $inner)}] [expr {$cx + $contact}] [expr {max($far_y, $inner)}]
        } else {
            rect mcon $cx [expr {$drain_y - 0.085}] [expr {$cx + $contact}] [expr {$drain_y + 0.085}]
        }
    }
    rect li $x1 [expr {$far_y - 0.135}] $x2 [expr {$far_y + 0.135}]
    contacts mcon $x1 $x2 $far_y
    rect metal1 $x1 [expr {$far_y - 0.165}] $x2 [expr {$far_y + 0.165}]
    rect metal1 $x1 [expr {$drain_y - 0.145}] $x2 [expr {$drain_y + 0.145}]
    return [list $poly_x1 $poly_x2 $x1 $x2 $gate_y $drain_y $far_y]
}

# horizontal metal1 from x1 to x2 at y, 0.29 high
proc line {x1 x2 y {height 0.29}} {
    rect metal1 $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
}

# fill metal1 between a far line and a strap, over the given x range
proc join_strap {x1 x2 y strap_y1 strap_y2} {
    rect metal1 $x1 [expr {min($y, $strap_y1, $strap_y2)}] $x2 [expr {max($y, $strap_y1, $strap_y2)}]
}

proc tap_row {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    contacts $cont [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y mcon
}

proc size {k key} {
    global sizes
    return [dict get [lindex $sizes [expr {$k - 1}]] $key]
}

proc finger_width {width fingers} {return [grid [expr {double($width) / $fingers}]]}

# the drawn fingers of a switch, each at most switch_height wide
proc switch_fingers {width} {
    global switch_height
    return [expr {int(ceil($width / $switch_height - 1e-9))}]
}

# switches of one span finger: name, width, gate pin
proc switches {k finger} {
    set width [size $k width_$finger]
    switch $finger {
        1 {return [list [list M10 [expr {4 * $width}] 0] [list M11 [expr {4 * $width}] 1]]}
        2 {return [list [list M13 [expr {4 * $width}] 1]]}
        3 {return [list [list M15 [expr {8 * $width}] 1] [list M16 [expr {8 * $width}] 0]]}
    }
}

# row heights over the whole array
set widest_p 0
set widest_n 0
set widest_switch 0
for {set k 1} {$k <= 15} {incr k} {
    set widest_p [expr {max($widest_p, [finger_width [size $k width_p] [size $k fingers_p]])}]
    set widest_n [expr {max($widest_n, [finger_width [size $k width_n] [size $k fingers_n]])}]
    if {$k == 8} continue
    foreach finger {1 2 3} {
        set widest_n [expr {max($widest_n, [finger_width [size $k width_$finger] [size $k fingers_$finger]])}]
        foreach item [switches $k $finger] {
            set width [lindex $item 1]
            set widest_switch [expr {max($widest_switch, [finger_width $width [switch_fingers $width]])}]
        }
    }
}

# rows from the bottom: span lines, span switches, ground strap, first-stage NMOS, x bus,
# first-stage PMOS, vcmp strap, second-stage PMOS and NMOS, ground strap
set span_nets {span0 span1 span0_b span1_b}
set span_y {}
for {set i 0} {$i < 4} {incr i} {
    lappend span_y [expr {0.2 + 0.7 * $i}]
}
set switch_edge [expr {[lindex $span_y 3] + 0.2 + 0.14 + 0.63}]
set vssa_low [grid [expr {$switch_edge + $widest_switch + 0.55 + 0.14}]]
set n1_edge [grid [expr {$vssa_low + 1.0 + 0.14 + 0.55 + $widest_n}]]
set p1_edge [expr {$n1_edge + 1.6}]
set x_low [expr {$n1_edge + 0.3}]
set x_high [expr {$p1_edge - 0.3}]
set vcmp_low [grid [expr {$p1_edge + $widest_p + 0.55 + 0.14}]]
set p2_edge [expr {$vcmp_low + 1.0 + 0.14 + 0.55 + 3.0}]
set n2_edge [expr {$p2_edge + 1.6}]
set vssa2_low [expr {$n2_edge + 0.42 + 0.55 + 0.14}]
set top [expr {$vssa2_low + 1.0 + 0.6}]

# column pitch from the longest row of any comparator
proc column_length {k} {
    global dummy_space
    set n1 [expr {2 * ($dummy_space + [size $k length_n]) + [fet_length [size $k length_n] [size $k fingers_n]]}]
    set p1 [expr {2 * ($dummy_space + [size $k length_p]) + [fet_length [size $k length_p] [size $k fingers_p]]}]
    if {$k != 8} {
        foreach finger {1 2 3} {
            set length [size $k length_f]
            set first [expr {2 * ($dummy_space + $length) + [fet_length $length [size $k fingers_$finger]]}]
            set second [expr {$dummy_space + $length}]
            set spacing 0
            foreach item [switches $k $finger] {
                set second [expr {$second + $spacing + [fet_length 0.15 [switch_fingers [lindex $item 1]]]}]
                set spacing 1.0
            }
            set n1 [expr {$n1 + 0.25 + max($first, $second + 0.05)}]
        }
    }
    return [expr {max($n1, $p1)}]
}
set pitch 0
for {set k 1} {$k <= 15} {incr k} {
    set pitch [expr {max($pitch, [column_length $k])}]
}
set pitch [expr {ceil($pitch + 2.6)}]

# One comparator column from cx. input is the net of its first-stage gates (x or vssa), bits
# the span lines for its span0 and span1 pins.
proc comparator {k cx input bits output} {
    global p1_edge n1_edge switch_edge n2_edge p2_edge vcmp_low vssa_low vssa2_low
    global x_low x_high span_nets span_y top pitch dummy_space
    set stage1_x [expr {$cx + 0.55}]
    set start [expr {$cx + 1.2}]

    # The first-stage drains run along the far edge, away from the x bus, to keep the
    # wiring's share of the coupling from stage1 back to x small.
    set length [size $k length_n]
    set fingers [size $k fingers_n]
    set width [finger_width [size $k width_n] $fingers]
    set narrowest $width
    if {$k != 8} {
        foreach finger {1 2 3} {
            set narrowest [expr {min($narrowest, [finger_width [size $k width_$finger] [size $k fingers_$finger]])}]
        }
    }
    set offset [expr {$narrowest - 0.21}]
    set m2 [fet n [expr {$start + $dummy_space + $length}] $n1_edge -1 $width $length $fingers 1 $offset]
    lassign $m2 - slot_end x1 x2 - drain far
    join_strap $x1 $x2 $far $vssa_low [expr {$vssa_low + 1.0}]
    set stage1_end $x2
    set stage1_ys [list $drain]

    # span fingers beside M2, their source switches below them
    if {$k != 8} {
        set length [size $k length_f]
        foreach finger {1 2 3} {
            set slot [expr {$slot_end + 0.25}]
            set fingers [size $k fingers_$finger]
            set first [fet n [expr {$slot + $dummy_space + $length}] $n1_edge -1 \
                [finger_width [size $k width_$finger] $fingers] $length $fingers 1 $offset]
            lassign $first - slot_end x1 x2 - - source_y
            set stage1_end $x2
            set source_x [expr {$x1 + 0.2}]
            set at $x1
            set previous {}
            foreach item [switches $k $finger] {
                lassign $item name width pin
                set count [switch_fingers $width]
                set device [fet n $at $switch_edge 1 [finger_width $width $count] 0.15 $count]
                lassign $device - poly_end sx1 sx2 gate sdrain sfar
                set bit [lsearch $span_nets [lindex $bits $pin]]
                vertical [expr {($sx1 + $sx2) / 2}] $gate [lindex $span_y $bit]
                if {$name eq "M15"} {
                    line $sx2 [expr {$sx2 + 0.7}] $sfar 0.33
                    vertical [expr {$sx2 + 0.5}] $sfar $sdrain
                } else {
                    join_strap $sx1 $sx2 $sfar $vssa_low [expr {$vssa_low + 1.0}]
                }
                if {$name eq "M16"} {
                    line [expr {$sx1 - 0.7}] $sx1 $sdrain
                }
                if {$name eq "M11"} {
                    line $previous $sx1 $sdrain
                }
                set previous $sx2
                set at [expr {$sx2 + ($name eq "M10" ? 0.6 : 1.0)}]
                set slot_end [expr {max($slot_end, $poly_end)}]
            }
            vertical $source_x $source_y $sdrain
        }
    }
    line [expr {$stage1_x - 0.2}] $stage1_end [lindex $stage1_ys 0]

    # first-stage PMOS
    set length [size $k length_p]
    set fingers [size $k fingers_p]
    set width [finger_width [size $k width_p] $fingers]
    set m1 [fet p [expr {$start + $dummy_space + $length}] $p1_edge 1 $width $length $fingers 1 \
        [expr {$width - 0.21}]]
    lassign $m1 - - x1 x2 - drain far
    join_strap $x1 $x2 $far $vcmp_low [expr {$vcmp_low + 1.0}]
    line [expr {$stage1_x - 0.2}] $x2 $drain
    lappend stage1_ys $drain

    # first-stage gates: the x bus, or a piece of their own tied to ground in a dummy
    if {$input ne "x"} {
        rect metal1 [expr {$cx + 0.1}] $x_low [expr {$cx + $pitch - 0.1}] $x_high
        vertical [expr {$cx + $pitch - 0.6}] [expr {($x_low + $x_high) / 2}] [expr {$vssa_low + 0.5}]
    }

    # second-stage PMOS: M5, M4 and the diode M3, under the vcmp strap
    set m5 [fet p $start $p2_edge -1 3.0 0.35 1]
    lassign $m5 - - x1 x2 gate drain far
    set out_x [expr {$x1 + 0.2}]
    set out_low $drain
    line $x2 [expr {$x2 + 0.7}] $far 0.33
    set m4 [fet p [expr {$x2 + 1.0}] $p2_edge -1 3.0 0.35 1]
    lassign $m4 m4_poly - x1 x2 - - far
    line [expr {$stage1_x - 0.2}] $m4_poly $gate 0.33
    line [expr {$x1 - 0.7}] $x1 $drain
    vertical [expr {$x1 - 0.5}] $drain $far
    join_strap $x1 $x2 $far $vcmp_low [expr {$vcmp_low + 1.0}]
    set m3 [fet p [expr {$x2 + 0.6}] $p2_edge -1 0.55 0.35 1]
    lassign $m3 - - x3 x2 - - far
    line $x1 [expr {$x2 + 0.4}] $drain
    rect metal1 [expr {$x2 + 0.05}] [expr {min($gate, $drain) - 0.165}] [expr {$x2 + 0.4}] [expr {max($gate, $drain) + 0.165}]
    join_strap $x3 $x2 $far $vcmp_low [expr {$vcmp_low + 1.0}]
    lappend stage1_ys $gate

    # second-stage NMOS: M6, M8 and the diode M7, gates facing those of the PMOS
    set m6 [fet n $start $n2_edge 1 0.42 0.15 1]
    lassign $m6 - - x1 x2 gate drain far
    set out_high $drain
    line $x2 [expr {$x2 + 0.7}] $far 0.33
    set m8 [fet n [expr {$x2 + 1.0}] $n2_edge 1 0.42 0.3 1]
    lassign $m8 m8_poly - x1 x2 - - far
    line [expr {$stage1_x - 0.2}] $m8_poly $gate 0.33
    line [expr {$x1 - 0.7}] $x1 $drain
    vertical [expr {$x1 - 0.5}] $drain $far
    join_strap $x1 $x2 $far $vssa2_low [expr {$vssa2_low + 1.0}]
    set m7 [fet n [expr {$x2 + 0.6}] $n2_edge 1 0.42 0.3 1]
    lassign $m7 - - x7 x2 - - far
    line $x1 [expr {$x2 + 0.4}] $drain
    rect metal1 [expr {$x2 + 0.05}] [expr {min($gate, $drain) - 0.165}] [expr {$x2 + 0.4}] [expr {max($gate, $drain) + 0.165}]
    join_strap $x7 $x2 $far $vssa2_low [expr {$vssa2_low + 1.0}]
    lappend stage1_ys $gate

    # stage1 up the left edge, the output up to the top edge
    foreach y [lrange $stage1_ys 1 end] previous [lrange $stage1_ys 0 end-1] {
        vertical $stage1_x $previous $y
    }
    vertical $out_x $out_low $out_high
    rect metal2 [expr {$out_x - 0.15}] $out_high [expr {$out_x + 0.15}] $top
    if {$output ne ""} {
        box values [grid [expr {$out_x - 0.15}]]um [grid [expr {$top - 0.3}]]um [grid [expr {$out_x + 0.15}]]um [grid $top]um
        label $output c metal2
    }
}

# the array
load cmp_array -silent
snap internal
set left -2.0
set right [expr {17 * $pitch + 2.0}]
comparator 1 0 vssa {span0_b span1_b} ""
for {set k 1} {$k <= 15} {incr k} {
    set bits [expr {$k < 8 ? {span0_b span1_b} : {span0 span1}}]
    comparator $k [expr {$k * $pitch}] x $bits c$k
}
comparator 15 [expr {16 * $pitch}] vssa {span0 span1} ""

# straps, taps and the well along the row
foreach {low kind} [list $vssa_low p $vcmp_low n $vssa2_low p] {
    rect metal1 $left $low $right [expr {$low + 1.0}]
    tap_row $kind [expr {$left + 0.2}] [expr {$right - 0.2}] [expr {$low + 0.5}]
}
rect nwell $left [expr {$p1_edge - 0.2}] $right [expr {$p2_edge + 0.2}]
rect metal1 [expr {$pitch + 0.1}] $x_low [expr {16 * $pitch - 0.1}] $x_high
foreach net $span_nets y $span_y {
    rect metal1 0 [expr {$y - 0.2}] [expr {17 * $pitch}] [expr {$y + 0.2}]
}

# the two ground straps joined at both ends
foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
    vertical $x [expr {$vssa_low + 0.5}] [expr {$vssa2_low + 0.5}]
}

# port labels
proc port_label {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
}
port_label vcmp metal1 $left $vcmp_low [expr {$left + 0.4}] [expr {$vcmp_low + 1.0}]
port_label vssa metal1 $left $vssa_low [expr {$left + 0.4}] [expr {$vssa_low + 1.0}]
port_label x metal1 [expr {$pitch + 0.1}] $x_low [expr {$pitch + 0.5}] $x_high
foreach net $span_nets y $span_y {
    port_label $net metal1 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
}

puts "cmp_array: pitch $pitch um, [expr {$right - $left}] x [expr {$top - [lindex $span_y 0] + 0.2}] um"
file mkdir $root/build/gds
gds write $root/build/gds/cmp_array.gds
