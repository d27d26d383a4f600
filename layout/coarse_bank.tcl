# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/coarse_bank.tcl

# kit devices
# The generator's MIM minimum is 2 um, below the rule's 1 um, so the unit's
# 1.42 um is passed with its own minimum.
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 1.42 l 1.42 wmin 1.42 lmin 1.42]
set switch4 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 4 guard 0]
set switch3 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 3 guard 0]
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
set drain_x {1.56 1.84}
set source_x {2.77 3.03}
set stub_y {0.055 2.935}

# Unit cell, drawn for the tn side with x growing away from the centre. It
# holds one MIM over its switch fingers and the substrate tap.
proc unit_cell {name switch fingers} {
    global mim pitch_x pitch_y fet_x fet_y finger_pitch
    global gate_x drain_x source_x stub_y
    cellname create $name
    load $name

    # MIM, plate contact towards the centre
    place $mim 2.24 1.51 h

    # tank column
    rect m4 2.38 0 3.56 $pitch_y

    # switch fingers
    place $switch $fet_x $fet_y 90

    # drain and source strips
    for {set i 0} {$i <= $fingers} {incr i} {
        set y [expr {$fet_y + ($fingers / 2.0 - $i) * $finger_pitch}]
        if {$i % 2 == 0} {
            rect m1 2.74 [expr {$y - 0.13}] 3.06 [expr {$y + 0.13}]
            rect via1 2.77 [expr {$y - 0.13}] 3.03 [expr {$y + 0.13}]
        } else {
            rect m1 1.54 [expr {$y - 0.13}] 1.86 [expr {$y + 0.13}]
            rect via1 1.57 [expr {$y - 0.13}] 1.83 [expr {$y + 0.13}]
        }
    }

    # gate ring
    rect m1 0.91 0.05 1.14 2.38
    rect m1 3.46 0.05 3.69 2.38
    rect m1 0.91 0.05 3.69 0.28
    rect m1 0.825 0.05 1.145 0.315
    rect via1 0.855 0.055 1.115 0.315

    # vertical lines
    rect m2 [lindex $gate_x 0] [lindex $stub_y 0] [lindex $gate_x 1] [lindex $stub_y 1]
    rect m2 [lindex $drain_x 0] [lindex $stub_y 0] [lindex $drain_x 1] [lindex $stub_y 1]
    rect m2 [lindex $source_x 0] 0 [lindex $source_x 1] $pitch_y
    rect via2 1.56 1.37 1.84 1.65

    # substrate tap
    rect psd 3.9 0.6 4.24 2.42
    rect psc 3.985 0.72 4.155 2.30
    rect li 3.985 0.64 4.155 2.38
    rect viali 3.985 0.94 4.155 2.06
    rect m1 3.94 0.88 4.20 2.12
    rect via1 3.94 1.38 4.20 1.64
    rect m2 2.77 1.38 4.23 1.64
}

unit_cell coarse_unit $switch4 4
unit_cell coarse_unit_short $switch3 3

# bank plan
# Column 0 holds bits 0 to 4 in a ruler order and one empty slot, and every
# other column holds one bit, the larger bits interleaved about the middle.
set rows 32
set origin_x 3.0
set column_bits {lsb 5 8 7 8 6 8 7 8 8 7 8 6 8 7 8}
set columns [llength $column_bits]
set edge_x [expr {$origin_x + $columns * $pitch_x}]

proc lsb_bit {row} {
    set n [expr {$row + 1}]
    set zeros 0
    while {$n % 2 == 0} {
        set n [expr {$n / 2}]
        incr zeros
    }
    if {$zeros > 4} {return -1}
    return [expr {4 - $zeros}]
}

# bus heights below the array
set rail_y {-0.9 -0.5}
proc control_y {bit} {expr {-1.3 - 0.55 * $bit}}
proc plate_y {bit} {expr {-6.7 - 0.75 * $bit}}
proc divider_y {bit} {expr {-14.2 - 1.0 * $bit}}

# channel lines of bits 0 to 4 at the centre
proc control_x {bit} {expr {-1.0 + 0.5 * $bit}}
proc plate_x {bit} {expr {1.5 + 0.5 * $bit}}

cellname create coarse_bank
load coarse_bank

# units
set short_done {}
set channel_top {}
set plate_reach {}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$origin_x + $column * $pitch_x}]
    set bit [lindex $column_bits $column]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set here $bit
        if {$bit eq "lsb"} {
            set here [lsb_bit $row]
            if {$here < 0} {continue}
        }
        set cell coarse_unit
        if {[lsearch $short_done $here] < 0} {
            set cell coarse_unit_short
            lappend short_done $here
        }
        place $cell $x $y
        place $cell [expr {-$x}] $y h
        if {$row % 2 == 0} {
            twin via4 [expr {$x + 2.38}] [expr {$y + 2.24}] [expr {$x + 3.56}] [expr {$y + 3.42}]
        }

        # lsb units to the channel
        if {$bit eq "lsb"} {
            set xc [control_x $here]
            set xa [plate_x $here]
            rect m1 [expr {$xc - 0.16}] [expr {$y + 0.05}] [expr {$x + 0.85}] [expr {$y + 0.315}]
            rect m1 [expr {-$x - 0.85}] [expr {$y + 0.05}] [expr {$xc + 0.16}] [expr {$y + 0.315}]
            rect via1 [expr {$xc - 0.13}] [expr {$y + 0.055}] [expr {$xc + 0.13}] [expr {$y + 0.315}]
            twin m3 [expr {$xa - 0.2}] [expr {$y + 1.3}] [expr {$x + 0.65}] [expr {$y + 1.72}]
            twin via2 [expr {$xa - 0.14}] [expr {$y + 1.37}] [expr {$xa + 0.14}] [expr {$y + 1.65}]
            dict lappend channel_top $here [expr {$y + 1.72}]
        }
    }

    # column lines and drops
    twin m2 [expr {$x + [lindex $source_x 0]}] [lindex $rail_y 0] [expr {$x + [lindex $source_x 1]}] 0
    twin via1 [expr {$x + [lindex $source_x 0]}] -0.83 [expr {$x + [lindex $source_x 1]}] -0.57
    if {$bit eq "lsb"} {continue}
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y0 [expr {$row * $pitch_y + [lindex $stub_y 1]}]
        set y1 [expr {($row + 1) * $pitch_y + [lindex $stub_y 0]}]
        twin m2 [expr {$x + [lindex $gate_x 0]}] $y0 [expr {$x + [lindex $gate_x 1]}] $y1
        twin m2 [expr {$x + [lindex $drain_x 0]}] $y0 [expr {$x + [lindex $drain_x 1]}] $y1
    }
    set yc [control_y $bit]
    set ya [plate_y $bit]
    twin m2 [expr {$x + [lindex $gate_x 0]}] [expr {$yc - 0.165}] [expr {$x + [lindex $gate_x 1]}] [lindex $stub_y 0]
    twin via1 [expr {$x + 0.855}] [expr {$yc - 0.13}] [expr {$x + 1.115}] [expr {$yc + 0.13}]
    twin m2 [expr {$x + [lindex $drain_x 0]}] [expr {$ya - 0.2}] [expr {$x + [lindex $drain_x 1]}] [lindex $stub_y 0]
    twin via2 [expr {$x + [lindex $drain_x 0]}] [expr {$ya - 0.14}] [expr {$x + [lindex $drain_x 1]}] [expr {$ya + 0.14}]
    dict lappend plate_reach $bit [expr {$x + 1.7}]
}

# channel lines
for {set bit 0} {$bit <= 4} {incr bit} {
    set top [tcl::mathfunc::max {*}[dict get $channel_top $bit]]
    set xc [control_x $bit]
    set xa [plate_x $bit]
    set yc [control_y $bit]
    set ya [plate_y $bit]
    rect m2 [expr {$xc - 0.16}] [expr {$yc - 0.165}] [expr {$xc + 0.16}] $top
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    twin m2 [expr {$xa - 0.17}] [expr {$ya - 0.2}] [expr {$xa + 0.17}] $top
    twin via2 [expr {$xa - 0.14}] [expr {$ya - 0.14}] [expr {$xa + 0.14}] [expr {$ya + 0.14}]
    dict lappend plate_reach $bit $xa
}

# dividers, upper resistor from the tank and lower one to ground
# Each riser to a plate bus runs in a gap between the column drops above.
set upper_x 18.08
set lower_x 52.08
set head 2.16
set riser_x {31.86 32.28 32.70 33.12 33.54 33.96 34.38 36.34 36.76}
for {set bit 0} {$bit <= 8} {incr bit} {
    set y [divider_y $bit]
    place $resistor $upper_x $y 90
    place $resistor [expr {-$upper_x}] $y 90
    place $resistor $lower_x $y 90
    place $resistor [expr {-$lower_x}] $y 90
    foreach center [list $upper_x $lower_x] {
        foreach side {-1 1} {
            set x1 [expr {$center + $side * (12.08 - $head)}]
            set x2 [expr {$center + $side * 12.08}]
            if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
            twin m1 [expr {$x1 + 0.03}] [expr {$y - 0.145}] [expr {$x2 - 0.03}] [expr {$y + 0.145}]
        }
    }

    # plate bridge and riser
    set xr [lindex $riser_x $bit]
    set ya [plate_y $bit]
    twin m1 [expr {$upper_x + 12.08 - $head + 0.14}] [expr {$y - 0.145}] [expr {$lower_x - 12.08 + $head - 0.14}] [expr {$y + 0.145}]
    twin via1 [expr {$xr + 0.01}] [expr {$y - 0.13}] [expr {$xr + 0.27}] [expr {$y + 0.13}]
    twin m2 $xr [expr {$y - 0.18}] [expr {$xr + 0.28}] [expr {$ya + 0.2}]
    twin via2 $xr [expr {$ya - 0.14}] [expr {$xr + 0.28}] [expr {$ya + 0.14}]
    dict lappend plate_reach $bit [expr {$xr + 0.14}]

    # tank end
    twin via1 7.4 [expr {$y - 0.13}] 7.66 [expr {$y + 0.13}]
}

# tank stack to the trunk
set stack_y0 [expr {[divider_y 8] - 0.3}]
set stack_y1 [expr {[divider_y 0] + 0.3}]
twin m2 5.0 $stack_y0 7.76 $stack_y1
twin via2 5.1 [expr {$stack_y0 + 0.1}] 6.9 [divider_y 6]
twin m3 5.0 $stack_y0 7.0 $stack_y1
twin via3 5.1 [divider_y 5] 6.9 [divider_y 3]
twin m4 5.0 $stack_y0 7.0 $stack_y1
twin via4 5.1 [divider_y 2] 6.9 $stack_y1

# ground ends to the rail
set ground_x [expr {$origin_x + 13 * $pitch_x + [lindex $source_x 0]}]
twin m1 62.14 [expr {[divider_y 8] - 0.145}] [expr {$ground_x + 0.29}] [expr {[divider_y 0] + 0.145}]
twin m2 $ground_x [expr {[divider_y 8] - 0.2}] [expr {$ground_x + 0.26}] [lindex $rail_y 0]
for {set bit 0} {$bit <= 8} {incr bit} {
    set y [divider_y $bit]
    twin via1 $ground_x [expr {$y - 0.13}] [expr {$ground_x + 0.26}] [expr {$y + 0.13}]
}

# plate buses
for {set bit 0} {$bit <= 8} {incr bit} {
    set reach [dict get $plate_reach $bit]
    set ya [plate_y $bit]
    twin m3 [expr {[tcl::mathfunc::min {*}$reach] - 0.2}] [expr {$ya - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$reach] + 0.2}] [expr {$ya + 0.2}]
}

# control buses and ground rail
for {set bit 0} {$bit <= 8} {incr bit} {
    set yc [control_y $bit]
    rect m1 [expr {-$edge_x}] [expr {$yc - 0.165}] $edge_x [expr {$yc + 0.165}]
}
rect m1 [expr {-$edge_x}] [lindex $rail_y 0] $edge_x [lindex $rail_y 1]

# tank straps, one a row pair
for {set pair 0} {$pair < $rows / 2} {incr pair} {
    set y [expr {2 * $pair * $pitch_y}]
    twin m5 $origin_x [expr {$y + 0.8}] $edge_x [expr {$y + 5.24}]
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
