# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/coarse_bank.tcl

# kit devices
# The generator's MIM minimum is 2 um, below the rule's 1 um, so the unit's
# side is passed as its own minimum.
set mim_side 1.26
set fingers 2
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $mim_side l $mim_side wmin $mim_side lmin $mim_side]
set switch_full [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf $fingers guard 0 viasrc 0 viadrn 0]
set switch_short [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf [expr {$fingers - 1}] guard 0 viasrc 0 viadrn 0]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l 20 guard 0]

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# mirrored pair about x = 0
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell x y {orient 0}} {
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
}

# unit geometry
set pitch_x 4.48
set pitch_y 3.02
set fet_x 2.3
set fet_y 1.51
set finger_pitch 0.48
set gate_x {0.825 1.145}
set outer_gate_x {0.14 0.46}
set drain_x {1.56 1.84}
set source_x {2.77 3.03}
set stub_y {0.07 2.95}
set plate_y [list [expr {$fet_y - 0.6}] [expr {$fet_y + 0.6}]]
set drop_top 1.4

# Unit cell, drawn for the tn side with x growing away from the centre. It
# holds one MIM over its switch fingers and the substrate tap.
proc unit_cell {name switch fingers gate cap {cap_x 2.24} {neck {2.455 3.485}}} {
    global pitch_x pitch_y fet_x fet_y finger_pitch
    global drain_x source_x stub_y
    cellname create $name
    load $name

    # MIM, plate contact towards the centre
    place $cap $cap_x 1.51 h

    # tank strap to the via landing shared with the flipped row above
    rect m4 [lindex $neck 0] 1.51 [lindex $neck 1] 2.24
    rect m4 2.38 2.24 3.56 $pitch_y

    # switch fingers
    place $switch $fet_x $fet_y 90

    # drain and source contacts
    # The strips stay on li with one contact each, since full-length metal
    # strips doubled the plate's capacitance to ground.
    for {set i 0} {$i <= $fingers} {incr i} {
        set y [expr {$fet_y + ($fingers / 2.0 - $i) * $finger_pitch}]
        set x [expr {$i % 2 == 0 ? 2.9 : 1.7}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # gate ring
    rect m1 0.91 0.07 1.14 2.38
    rect m1 3.46 0.07 3.69 2.38
    rect m1 0.91 0.07 3.69 0.28
    rect m1 [lindex $gate 0] 0.07 1.145 0.35
    rect via1 [expr {[lindex $gate 0] + 0.03}] 0.07 [expr {[lindex $gate 1] - 0.03}] 0.33

    # vertical lines
    # The drain line spans only the drain contacts and the plates of a bit
    # join on met3, since a full-height drain line couples to the gate and
    # source lines beside it. The plate via sits on the upper drain contact.
    set last [expr {$fingers % 2 == 1 ? $fingers : $fingers - 1}]
    set drain_top [expr {$fet_y + ($fingers / 2.0 - 1) * $finger_pitch}]
    set drain_bottom [expr {$fet_y + ($fingers / 2.0 - $last) * $finger_pitch}]
    rect m2 [lindex $gate 0] [lindex $stub_y 0] [lindex $gate 1] [lindex $stub_y 1]
    rect m2 [lindex $drain_x 0] [expr {$drain_bottom - 0.215}] [lindex $drain_x 1] [expr {$drain_top + 0.215}]
    rect m2 [lindex $source_x 0] 0 [lindex $source_x 1] $pitch_y
    rect via2 1.56 [expr {$drain_top - 0.14}] 1.84 [expr {$drain_top + 0.14}]

    # substrate tap
    rect psd 3.9 0.6 4.24 2.42
    rect psc 3.985 0.72 4.155 2.30
    rect li 3.985 0.64 4.155 2.38
    rect viali 3.985 0.94 4.155 2.06
    rect m1 3.94 0.88 4.20 2.12
    rect via1 3.94 1.38 4.20 1.64
    rect m2 2.77 1.38 4.23 1.64
}

# Beside the channel the gate line stays inside the plate, clear of the
# channel's plate lines. Everywhere else it runs outside the plate.
set short_fingers [expr {$fingers - 1}]
unit_cell coarse_unit $switch_full $fingers $outer_gate_x $mim
unit_cell coarse_unit_short $switch_short $short_fingers $outer_gate_x $mim
unit_cell coarse_unit_inner $switch_full $fingers $gate_x $mim
unit_cell coarse_unit_inner_short $switch_short $short_fingers $gate_x $mim

# trim units
# The first unit of a bit carries a MIM of its own size, which takes up what
# the bit's own wiring and its coupling to the plates of other bits add to or
# take from its step. Bit 5 keeps the finger the others drop. The generator
# centres a MIM of any other size 0.725 um left of the unit's, so the trim MIM
# is placed that much further out to keep its plate clear of the drain via.
# No trim or unit side may be exactly 1.26 um, since the generator then hands
# back the unit's own MIM cell. Sides are kept to 0.01 um, as Magic rounds them.
set trim_side {0 1.47 1 1.37 2 1.33 3 1.25 4 1.44 5 1.17 6 1.01 7 1.43 8 1.09}
set full_bits {5}
dict for {bit side} $trim_side {
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $side l $side wmin $side lmin $side]
    set switch $switch_short
    set count $short_fingers
    if {$bit in $full_bits} {
        set switch $switch_full
        set count $fingers
    }
    set gate [expr {$bit <= 4 ? $gate_x : $outer_gate_x}]
    # A top plate wider than the strap's neck would leave a notch in m4.
    set neck {2.455 3.485}
    if {$side > 1.41} {
        set neck {2.38 3.56}
    }
    unit_cell coarse_unit_trim$bit $switch $count $gate $cap 2.965 $neck
}

# larger units of bits 1 to 6
# The channel shields load each plate line of bits 0 to 4, more so the
# longer it is, and the drops of bits 5 and 6 cross the small bits'
# dividers. Larger MIMs restore these bits' steps.
set unit_side {1 1.45 2 1.37 3 1.34 4 1.29 5 1.28 6 1.27}
dict for {bit side} $unit_side {
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $side l $side wmin $side lmin $side]
    set gate [expr {$bit <= 4 ? $gate_x : $outer_gate_x}]
    set neck {2.455 3.485}
    if {$side > 1.41} {
        set neck {2.38 3.56}
    }
    unit_cell coarse_unit_bit$bit $switch_full $fingers $gate $cap 2.965 $neck
}

# bank plan
# Each bit is one block of units, in order outwards from the centre. A bus
# between spread columns is a fixed capacitance on the bit's plate node, and
# a fixed part of each bit upsets the binary ratio at every carry.
set rows 32
set origin_x 3.0
set column_bits {lsb 5 6 6 7 7 7 7 8 8 8 8 8 8 8 8}
set divider_column {5 1 6 2 7 4 8 9}
set columns [llength $column_bits]

# Blocks of two bits stand one empty column apart, with a grounded m3 line
# down its middle, since the plates of side-by-side units couple, and two
# bits that are on together short that coupling out of the code. The empty
# column keeps the ground line where the core's vss lines land.
set block_gap $pitch_x
proc column_x {column} {
    global origin_x pitch_x block_gap column_bits
    set x [expr {$origin_x + $column * $pitch_x}]
    for {set i 1} {$i <= $column} {incr i} {
        if {[lindex $column_bits $i] ne [lindex $column_bits [expr {$i - 1}]]} {
            set x [expr {$x + $block_gap}]
        }
    }
    return $x
}
set edge_x [expr {[column_x [expr {$columns - 1}]] + $pitch_x}]

# divider rows, bits 5 to 8 in reverse so that no drop crosses the
# resistors of another of these bits
proc divider_row {bit} {expr {$bit <= 4 ? 2 * $bit : 2 * (13 - $bit)}}

# column 0 holds bits 0 to 4 from the bottom and one empty slot
proc unit_bit {column row} {
    global column_bits
    set bit [lindex $column_bits $column]
    if {$bit ne "lsb"} {return $bit}
    set bit [expr {int(floor(log($row + 1) / log(2) + 1e-9))}]
    return [expr {$bit > 4 ? -1 : $bit}]
}

# heights below the array
set rail_y {-0.9 -0.5}
set link_y {-6.6 -6.2}
set ground_y {-25.8 -25.4}
set strap_y {-27.0 -25.4}
proc control_y {bit} {expr {-1.3 - 0.55 * $bit}}
proc divider_y {row} {expr {-7.6 - $row}}

# channel lines of bits 0 to 4 at the centre
# The long control lines of bits 3 and 4 sit in the middle, away from the
# plate lines on either side. The lines are drawn at minimum width and spread
# over the channel, widening only at their vias, since the coupling between
# plate lines of two bits breaks the binary ratio whenever both are off.
proc control_x {bit} {lindex {-0.8 0.8 -0.4 0.4 0.0} $bit}
proc plate_x {bit} {expr {3.5 - 0.58 * $bit}}
set line_half 0.07

cellname create coarse_bank
load coarse_bank

# units
set short_done {}
set control_top {}
set plate_top {}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set bit [unit_bit $column $row]
        if {$bit < 0} {continue}
        set cell coarse_unit
        set gate $outer_gate_x
        if {$column == 0} {
            set cell coarse_unit_inner
            set gate $gate_x
        }
        if {[dict exists $unit_side $bit]} {
            set cell coarse_unit_bit$bit
        }
        if {[lsearch $short_done $bit] < 0} {
            if {[dict exists $trim_side $bit]} {
                set cell coarse_unit_trim$bit
            } else {
                append cell _short
            }
            lappend short_done $bit
        }
        if {$row % 2 == 0} {
            place $cell $x $y
            place $cell [expr {-$x}] $y h
            twin via4 [expr {$x + 2.38}] [expr {$y + 2.24}] [expr {$x + 3.56}] [expr {$y + 3.42}]
            set jumper_y [expr {$y + 0.07}]
        } else {
            place $cell $x [expr {$y + $pitch_y}] v
            place $cell [expr {-$x}] [expr {$y + $pitch_y}] 180
            set jumper_y [expr {$y + $pitch_y - 0.35}]
        }

        # gate and drain lines on to the next unit of the bit
        if {$row < $rows - 1 && [unit_bit $column [expr {$row + 1}]] == $bit} {
            set y0 [expr {$y + [lindex $stub_y 1]}]
            set y1 [expr {$y + $pitch_y + [lindex $stub_y 0]}]
            twin m2 [expr {$x + [lindex $gate 0]}] $y0 [expr {$x + [lindex $gate 1]}] $y1
            twin m3 [expr {$x + [lindex $drain_x 0] - 0.01}] [expr {$y + [lindex $plate_y 1]}] \
                [expr {$x + [lindex $drain_x 1] + 0.01}] [expr {$y + $pitch_y + [lindex $plate_y 0]}]
        }

        # lowest unit of a small bit to the channel
        if {$column == 0 && $row == (1 << $bit) - 1} {
            set xc [control_x $bit]
            set xa [plate_x $bit]
            rect m1 [expr {$xc - 0.16}] $jumper_y [expr {$x + 0.85}] [expr {$jumper_y + 0.28}]
            rect m1 [expr {-$x - 0.85}] $jumper_y [expr {$xc + 0.16}] [expr {$jumper_y + 0.28}]
            rect via1 [expr {$xc - 0.13}] [expr {$jumper_y + 0.01}] [expr {$xc + 0.13}] [expr {$jumper_y + 0.27}]
            twin m3 [expr {$xa - 0.2}] [expr {$y + 1.3}] [expr {$x + 1.0}] [expr {$y + 1.72}]
            twin via2 [expr {$xa - 0.14}] [expr {$y + 1.37}] [expr {$xa + 0.14}] [expr {$y + 1.65}]
            dict set control_top $bit [expr {$jumper_y + 0.31}]
            dict set plate_top $bit [expr {$y + 1.72}]
        }
    }

    # ground line down to the rail
    twin m2 [expr {$x + [lindex $source_x 0]}] [lindex $rail_y 0] [expr {$x + [lindex $source_x 1]}] 0
    twin via1 [expr {$x + [lindex $source_x 0]}] -0.83 [expr {$x + [lindex $source_x 1]}] -0.57
}

# resistor of a divider, lying along x from its left end
proc divider {row left} {
    global resistor
    set y [divider_y $row]
    place $resistor [expr {$left + 12.08}] $y 90
    place $resistor [expr {-$left - 12.08}] $y 90
    twin m1 [expr {$left + 0.03}] [expr {$y - 0.145}] [expr {$left + 2.13}] [expr {$y + 0.145}]
    twin m1 [expr {$left + 22.03}] [expr {$y - 0.145}] [expr {$left + 24.13}] [expr {$y + 0.145}]
}

# column drops of bits 5 to 8
# One column of a bit carries its drain line on down to its divider, and the
# others of its block join it on a link below the control buses.
set first_drop {}
set link_reach {}
for {set column 1} {$column < $columns} {incr column} {
    set x [column_x $column]
    set bit [lindex $column_bits $column]
    set yc [control_y $bit]
    twin m2 [expr {$x + [lindex $outer_gate_x 0]}] [expr {$yc - 0.165}] [expr {$x + [lindex $outer_gate_x 1]}] [lindex $stub_y 0]
    twin via1 [expr {$x + [lindex $outer_gate_x 0] + 0.03}] [expr {$yc - 0.13}] [expr {$x + [lindex $outer_gate_x 1] - 0.03}] [expr {$yc + 0.13}]
    if {$column == [dict get $divider_column $bit]} {
        dict set first_drop $bit [expr {$x + 1.7}]
        set bottom [expr {[divider_y [expr {[divider_row $bit] + 1}]] - 0.18}]
        dict lappend link_reach $bit [expr {$x + 1.7}]
    } else {
        set bottom [lindex $link_y 0]
        dict lappend link_reach $bit [expr {$x + 1.7}]
    }
    twin m2 [expr {$x + [lindex $drain_x 0]}] $bottom [expr {$x + [lindex $drain_x 1]}] $drop_top
}

foreach bit {6 7 8} {
    set reach [dict get $link_reach $bit]
    foreach xd $reach {
        twin via2 [expr {$xd - 0.14}] -6.54 [expr {$xd + 0.14}] -6.26
    }
    twin m3 [expr {[tcl::mathfunc::min {*}$reach] - 0.2}] [lindex $link_y 0] \
        [expr {[tcl::mathfunc::max {*}$reach] + 0.2}] [lindex $link_y 1]
}

# dividers of bits 0 to 4, plate ends by the channel
for {set bit 0} {$bit <= 4} {incr bit} {
    set upper [expr {2 * $bit}]
    set lower [expr {2 * $bit + 1}]
    divider $upper 3.9
    divider $lower 6.3
    # The plate vias sit off centre, away from the shield beside the line.
    set xa [plate_x $bit]
    foreach row [list $upper $lower] reach {4.4 6.8} {
        set y [divider_y $row]
        twin m1 [expr {$xa - 0.07}] [expr {$y - 0.145}] $reach [expr {$y + 0.145}]
        twin via1 [expr {$xa - 0.04}] [expr {$y - 0.13}] [expr {$xa + 0.22}] [expr {$y + 0.13}]
    }
    twin via1 27.6 [expr {[divider_y $upper] - 0.13}] 27.86 [expr {[divider_y $upper] + 0.13}]

    # channel lines
    set xc [control_x $bit]
    set yc [control_y $bit]
    set top [dict get $control_top $bit]
    rect m2 [expr {$xc - $line_half}] $yc [expr {$xc + $line_half}] $top
    rect m2 [expr {$xc - 0.16}] [expr {$yc - 0.165}] [expr {$xc + 0.16}] [expr {$yc + 0.165}]
    rect m2 [expr {$xc - 0.16}] [expr {$top - 0.33}] [expr {$xc + 0.16}] $top
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    set top [dict get $plate_top $bit]
    twin m2 [expr {$xa - $line_half}] [divider_y $lower] [expr {$xa + $line_half}] $top
    twin m2 [expr {$xa - 0.17}] [expr {$top - 0.42}] [expr {$xa + 0.17}] $top
    foreach row [list $upper $lower] {
        set y [divider_y $row]
        twin m2 [expr {$xa - 0.07}] [expr {$y - 0.2}] [expr {$xa + 0.25}] [expr {$y + 0.2}]
    }
}

# channel shields
# A grounded line runs between the plate lines of every two bits, since
# plate lines side by side couple, and two bits that are on together short
# that coupling out of the code. Each shield drops below its bit's divider
# and joins the dividers' ground end on m1.
for {set bit 0} {$bit < 4} {incr bit} {
    set xs [expr {[plate_x $bit] - 0.29}]
    set yb [expr {-9.26 - 2 * $bit}]
    set top [expr {[dict get $plate_top $bit] - 0.56}]
    twin m2 [expr {$xs - $line_half}] $yb [expr {$xs + $line_half}] $top
    twin m2 [expr {$xs - 0.07}] $yb [expr {$xs + 0.25}] [expr {$yb + 0.32}]
    twin via1 [expr {$xs - 0.04}] [expr {$yb + 0.03}] [expr {$xs + 0.22}] [expr {$yb + 0.29}]
    twin m1 [expr {$xs - 0.07}] [expr {$yb + 0.015}] 28.5 [expr {$yb + 0.305}]
}

# tank ends of bits 0 to 4
twin m2 26.2 [expr {[divider_y 8] - 0.2}] 27.96 [expr {[divider_y 0] + 0.2}]
twin via2 26.3 [expr {[divider_y 8] - 0.1}] 27.2 [divider_y 7]
twin m3 26.2 [expr {[divider_y 8] - 0.2}] 27.96 [divider_y 4]
twin via3 26.3 [divider_y 6] 27.2 [expr {[divider_y 4] - 0.1}]
twin m4 26.2 [expr {[lindex $strap_y 0] + 0.12}] 27.96 [divider_y 4]
twin via4 26.49 [expr {[lindex $strap_y 0] + 0.12}] 27.67 [expr {[lindex $strap_y 0] + 1.3}]

# ground ends of bits 0 to 4 up to the rail
twin m1 28.4 [expr {[divider_y 9] - 0.145}] 30.36 [expr {[divider_y 1] + 0.145}]
twin via1 29.3 [expr {[divider_y 1] - 0.13}] 29.56 [expr {[divider_y 1] + 0.13}]
twin m2 29.3 [expr {[divider_y 1] - 0.18}] 29.56 [lindex $rail_y 1]
twin via1 29.3 -0.83 29.56 -0.57

# dividers of bits 5 to 8, plate ends under the first column
foreach bit {5 6 7 8} {
    set upper [divider_row $bit]
    set lower [expr {$upper + 1}]
    set xd [dict get $first_drop $bit]
    divider $upper [expr {$xd - 1.08}]
    divider $lower [expr {$xd - 1.08}]
    foreach row [list $upper $lower] {
        set y [divider_y $row]
        twin via1 [expr {$xd - 0.13}] [expr {$y - 0.13}] [expr {$xd + 0.13}] [expr {$y + 0.13}]
    }

    # tank end down to the strap
    set xt [expr {$xd + 22.0}]
    set y [divider_y $upper]
    twin via1 [expr {$xt - 0.9}] [expr {$y - 0.13}] [expr {$xt - 0.64}] [expr {$y + 0.13}]
    twin m2 [expr {$xt - 0.93}] [expr {$y - 0.16}] $xt [expr {$y + 0.16}]
    twin via2 [expr {$xt - 0.34}] [expr {$y - 0.14}] [expr {$xt - 0.06}] [expr {$y + 0.14}]
    twin m3 [expr {$xt - 0.4}] [expr {$y - 0.2}] [expr {$xt + 0.63}] [expr {$y + 0.2}]
    twin via3 [expr {$xt + 0.25}] [expr {$y - 0.16}] [expr {$xt + 0.57}] [expr {$y + 0.16}]
    twin m4 [expr {$xt - 0.59}] [expr {[lindex $strap_y 0] + 0.12}] [expr {$xt + 0.65}] [expr {$y + 0.2}]
    twin via4 [expr {$xt - 0.59}] [expr {[lindex $strap_y 0] + 0.12}] [expr {$xt + 0.59}] [expr {[lindex $strap_y 0] + 1.3}]

    # ground end down to the lower rail
    set y [divider_y $lower]
    twin via1 [expr {$xt - 0.13}] [expr {$y - 0.13}] [expr {$xt + 0.13}] [expr {$y + 0.13}]
    twin m2 [expr {$xt - 0.14}] [lindex $ground_y 0] [expr {$xt + 0.14}] [expr {$y + 0.18}]
    twin via1 [expr {$xt - 0.13}] -25.73 [expr {$xt + 0.13}] -25.47
}

# lower ground rail, tied to the upper one at the last column
set tie_x [expr {[column_x [expr {$columns - 1}]] + [lindex $source_x 0]}]
twin m1 31.0 [lindex $ground_y 0] [expr {$tie_x + 0.3}] [lindex $ground_y 1]
twin m2 $tie_x [lindex $ground_y 0] [expr {$tie_x + 0.26}] [lindex $rail_y 0]
twin via1 $tie_x -25.73 [expr {$tie_x + 0.26}] -25.47

# tank strap under the dividers
set far_drop [tcl::mathfunc::max {*}[dict values $first_drop]]
twin m5 4.0 [lindex $strap_y 0] [expr {$far_drop + 22.9}] [lindex $strap_y 1]

# control buses and ground rail
for {set bit 0} {$bit <= 8} {incr bit} {
    set yc [control_y $bit]
    rect m1 [expr {-$edge_x}] [expr {$yc - 0.165}] $edge_x [expr {$yc + 0.165}]
}
rect m1 [expr {-$edge_x}] [lindex $rail_y 0] $edge_x [lindex $rail_y 1]

# block shields down to the ground rail
# The m3 line stops 1.3 um under the top edge, clear of the fine bank's
# plates above.
for {set column 1} {$column < $columns} {incr column} {
    if {[lindex $column_bits $column] eq [lindex $column_bits [expr {$column - 1}]]} {continue}
    set xm [expr {[column_x $column] - $pitch_x + 2.9}]
    twin m3 [expr {$xm - 0.5}] -0.47 [expr {$xm + 0.5}] [expr {$rows * $pitch_y - 1.3}]
    twin via2 [expr {$xm - 0.14}] -0.40 [expr {$xm + 0.14}] -0.12
    twin m2 [expr {$xm - 0.17}] [lindex $rail_y 0] [expr {$xm + 0.17}] -0.05
    twin m2 [expr {$xm - 0.13}] [lindex $rail_y 0] [expr {$xm + 0.13}] [expr {$rows * $pitch_y}]
    twin via1 [expr {$xm - 0.13}] -0.83 [expr {$xm + 0.13}] -0.57
}

# tank straps over the via landings, one a row pair
for {set pair 0} {$pair < $rows / 2} {incr pair} {
    set y [expr {2 * $pair * $pitch_y}]
    twin m5 $origin_x [expr {$y + 2.03}] $edge_x [expr {$y + 3.63}]
}

# trunks over the whole height
select top cell
set bottom [lindex [box values] 1]
set top [lindex [box values] 3]
twin m5 4.0 $bottom 8.0 $top

# ports
proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
set label_y [expr {($bottom + $top) / 2}]
port_label tp m5 -8.0 $label_y -4.0 [expr {$label_y + 1.6}] 1
port_label tn m5 4.0 $label_y 8.0 [expr {$label_y + 1.6}] 2
port_label vss m1 [expr {-$edge_x}] [lindex $rail_y 0] [expr {-$edge_x + 0.4}] [lindex $rail_y 1] 3
for {set bit 0} {$bit <= 8} {incr bit} {
    set yc [control_y $bit]
    port_label c$bit m1 [expr {-$edge_x}] [expr {$yc - 0.165}] [expr {-$edge_x + 0.4}] [expr {$yc + 0.165}] [expr {$bit + 4}]
}

# output
select top cell
puts "coarse_bank bbox [box values]"
file mkdir build/layout
gds write build/layout/coarse_bank.gds
quit -noprompt
