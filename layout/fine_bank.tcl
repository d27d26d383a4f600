# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fine_bank.tcl

drc off
units internal
snap internal

# helpers (um in, 5 nm grid)
proc nm {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

proc place {cell orient x y} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [nm $x] [nm $y]
    } else {
        getcell $cell $orient child 0 0 parent [nm $x] [nm $y]
    }
}

# cut and its pads, centred at x y
proc via {type x y} {
    switch $type {
        via1 { set s 0.26; set below {m1 0.06}; set above {m2 0.06} }
        via2 { set s 0.28; set below {m2 0.06}; set above {m3 0.11} }
        via3 { set s 0.32; set below {m3 0.09}; set above {m4 0.09} }
        via4 { set s 1.18; set below {m4 0.19}; set above {m5 0.12} }
    }
    set h [expr {$s / 2.0}]
    foreach {layer margin} [concat $below $above] {
        set g [expr {$h + $margin}]
        rect $layer [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# devices
# gencell_makecell draws without the kit's parameter check, whose 2 um floor
# on MIM sides would redraw the 1.52 and 1.45 um units at 2 um. The rule deck
# allows 1 um.
set cap_unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 1.52 l 1.52]
set cap_shunt [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 1.45 l 1.45]
set cap_couple [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.53 l 22.53]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 guard 0]
set res_leg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 16.5 nx 6 snake 1 guard 0]
set res_inner [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 13 nx 4 snake 1 guard 0]

# floorplan
set bx 10.0
set by 1.0
set tile_w 13.53
set tile_h 21.35
set site_x 4.51
set site_y 3.05
set edge 65.5
set top 111.5
set strap_x 64.2
set trunk_lo 4.0
set trunk_hi 8.0

# Placement map, row by row from the bottom, column 0 beside the trunk.
# It was found by a search for the least centroid offset over every cyclic
# run of consecutive units, since those runs are what the DWA pointer turns on.
set unit_map {
    {14 2 0 10}
    {6 8 12 5}
    {4 9 13 3}
    {11 1 15 7}
}

# band lines above each switch, tile-local
set vss_line {18.5 18.9}
proc fslot {c} { return [expr {19.15 + 0.55 * $c}] }

# shunt rows of each tile, one ground line each
set shunt_rows {0 1 2 3 5}

# unit legs, tile-local: centres, then ends from tank to ground
# Each leg is one snake device, because the simulator's cost goes with the
# number of resistor instances. The two snakes stand wide apart, since at
# the finger pitch their resistor marks leave notches that fail rpm rules.
set leg_x {3.45 9.75}
set leg_ends {1.375 5.525 7.675 11.825}
set pad_top {14.825 16.93}

# snake end pad
# The generator leaves a snake's heads on local interconnect, so the
# contacts up to metal1 are drawn here.
proc snake_pad {x y1 y2 first} {
    rect m1 [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
    for {set y [expr {$first + 0.085}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.4}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

cellname create fine_bank_half
load fine_bank_half

# trunk
rect m5 $trunk_lo 0 $trunk_hi $top

# tiles
for {set r 0} {$r < 4} {incr r} {
    set oy [expr {$by + $tile_h * $r}]
    for {set c 0} {$c < 4} {incr c} {
        set ox [expr {$bx + $tile_w * $c}]

        # bias legs
        foreach x $leg_x {
            place $res_leg v [expr {$ox + $x}] [expr {$oy + 8.63}]
        }
        foreach x $leg_ends {
            snake_pad [expr {$ox + $x}] [expr {$oy + [lindex $pad_top 0]}] [expr {$oy + [lindex $pad_top 1]}] [expr {$oy + 14.915}]
        }
        rect m1 [expr {$ox + [lindex $leg_ends 1]}] [expr {$oy + [lindex $pad_top 0]}] \
            [expr {$ox + [lindex $leg_ends 2]}] [expr {$oy + [lindex $pad_top 1]}]

        # tank end
        set tx [expr {$ox + [lindex $leg_ends 0]}]
        rect m1 [expr {$tx - 0.125}] [expr {$oy + 12.0}] [expr {$tx + 0.125}] [expr {$oy + 14.9}]
        via via1 $tx [expr {$oy + 12.2}]

        # switch
        place $switch 90 [expr {$ox + 6.765}] [expr {$oy + 17.95}]
        rect m1 [expr {$ox + 6.6}] [expr {$oy + 16.9}] [expr {$ox + 6.93}] [expr {$oy + 17.7}]
        rect m1 [expr {$ox + 4.05}] [expr {$oy + 17.805}] [expr {$ox + 4.605}] [expr {$oy + 18.095}]
        rect m1 [expr {$ox + 6.0}] [expr {$oy + 18.1}] [expr {$ox + 6.4}] [expr {$oy + 18.89}]
        via via1 [expr {$ox + 6.2}] [expr {$oy + 18.7}]
        set fy [expr {[fslot $c] + 0.15}]
        rect m1 [expr {$ox + 8.925}] [expr {$oy + 17.805}] [expr {$ox + 9.245}] [expr {$oy + $fy + 0.19}]
        via via1 [expr {$ox + 9.085}] [expr {$oy + $fy}]

        # switch node to the unit capacitor
        rect m1 [expr {$ox + 6.905}] [expr {$oy + 13.52}] [expr {$ox + 7.305}] [expr {$oy + 14.9}]
        via via1 [expr {$ox + 7.105}] [expr {$oy + 13.725}]
        via via2 [expr {$ox + 7.105}] [expr {$oy + 13.725}]
        place $cap_unit "" [expr {$ox + 6.765}] [expr {$oy + 13.725}]

        # ground end and tap
        rect m1 [expr {$ox + [lindex $leg_ends 3] - 0.125}] [expr {$oy + 16.4}] [expr {$ox + 13.15}] [expr {$oy + [lindex $pad_top 1]}]
        rect m1 [expr {$ox + 12.83}] [expr {$oy + 16.9}] [expr {$ox + 13.15}] [expr {$oy + 18.91}]
        via via1 [expr {$ox + 12.99}] [expr {$oy + 18.7}]
        box values [nm [expr {$ox + 12.905}]] [nm [expr {$oy + 17.8}]] [nm [expr {$ox + 13.075}]] [nm [expr {$oy + 18.4}]]
        sky130::subconn_draw
        rect mcon [expr {$ox + 12.905}] [expr {$oy + 18.015}] [expr {$ox + 13.075}] [expr {$oy + 18.185}]
    }

    # row lines
    # The tank line runs on past the last column to a dummy tank end, where
    # no tile needs it. Every unit's switch node then sees the same tank
    # wiring, which keeps the outer column's step equal to the others.
    set dummy_x [expr {$bx + 4 * $tile_w + 0.54}]
    rect m2 4.39 [expr {$oy + 12.0}] [expr {$dummy_x + 0.25}] [expr {$oy + 12.4}]
    rect m1 [expr {$dummy_x - 0.125}] [expr {$oy + 12.0}] [expr {$dummy_x + 0.125}] [expr {$oy + 14.9}]
    via via1 $dummy_x [expr {$oy + 12.2}]
    via via2 4.64 [expr {$oy + 12.2}]
    via via3 4.64 [expr {$oy + 12.2}]
    via via4 4.84 [expr {$oy + 12.2}]
    rect m2 0 [expr {$oy + [lindex $vss_line 0]}] $edge [expr {$oy + [lindex $vss_line 1]}]
    via via2 [expr {$strap_x + 0.5}] [expr {$oy + 18.7}]
    foreach j $shunt_rows {
        set y [expr {$oy + $site_y * ($j + 0.5)}]
        rect m2 0 [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
        via via2 [expr {$strap_x + 0.5}] $y
    }
    for {set c 0} {$c < 4} {incr c} {
        set y [expr {$oy + [fslot $c]}]
        rect m2 0 $y $edge [expr {$y + 0.3}]
    }
}

# shunt array
# Site (2,0) is filled only in the four corner tiles, for 212 in all.
# The unit row and the top row carry no shunt, since the switch node and
# the band lines hold the metal2 there.
set shunt_count 0
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set corner [expr {($r == 0 || $r == 3) && ($c == 0 || $c == 3)}]
        for {set i 0} {$i < 3} {incr i} {
            foreach j $shunt_rows {
                if {$j == 0 && $i == 0} continue
                if {$j == 0 && $i == 2 && !$corner} continue
                set x [expr {$bx + $tile_w * $c + $site_x * ($i + 0.5)}]
                set y [expr {$by + $tile_h * $r + $site_y * ($j + 0.5)}]
                place $cap_shunt "" $x $y
                via via2 [expr {$x + 0.34}] $y
                incr shunt_count
            }
        }
    }
}
if {$shunt_count != 212} { error "shunt count $shunt_count" }

# inner node plates
set strip_top [expr {$by + 4 * $tile_h + 0.3}]
for {set col 0} {$col < 12} {incr col} {
    set x [expr {$bx + $site_x * ($col + 0.5)}]
    rect m4 [expr {$x - 1.13}] [expr {$by + 0.5}] [expr {$x - 0.33}] $strip_top
}
rect m4 [expr {$bx + 1.0}] [expr {$by + 83.4}] 62.0 [expr {$by + 86.4}]

# ground strap at the outer edge
rect m2 0 0.2 $edge 0.7
rect m3 $strap_x 0.2 [expr {$strap_x + 1.0}] [expr {$by + 3 * $tile_h + 19.0}]
via via2 [expr {$strap_x + 0.5}] 0.45

# coupling capacitor
place $cap_couple "" 22.40 [expr {$by + 98.65}]
rect m4 34.16 [expr {$by + 86.3}] 36.0 [expr {$by + 110.4}]
rect m4 3.9 [expr {$by + 87.3}] 10.8 [expr {$by + 110.0}]
for {set k 0} {$k < 13} {incr k} {
    set y [expr {$by + 88.09 + 1.6 * $k}]
    rect via4 4.25 $y 5.43 [expr {$y + 1.18}]
    rect via4 5.85 $y 7.03 [expr {$y + 1.18}]
}

# inner resistor
set iy [expr {$by + 93.6}]
place $res_inner "" 38.5 $iy
foreach x {37.255 39.745} {
    snake_pad $x [expr {$iy - 6.5}] [expr {$iy - 4.34}] [expr {$iy - 6.4}]
}
via via1 37.255 [expr {$by + 88.6}]
via via2 37.255 [expr {$by + 88.6}]
via via3 37.255 [expr {$by + 88.6}]
rect m4 37.005 [expr {$by + 86.0}] 37.505 [expr {$by + 88.9}]
via via1 39.745 [expr {$by + 87.75}]
rect m2 4.39 [expr {$by + 87.55}] 39.935 [expr {$by + 87.95}]
via via2 4.64 [expr {$by + 87.75}]
via via3 4.64 [expr {$by + 87.75}]

# top cell
cellname create fine_bank
load fine_bank
place fine_bank_half "" 0 0
place fine_bank_half h 0 0

# ports
set order 1
foreach {name x} {tp -6 tn 6} {
    rect m5 [expr {$x - 2}] 0 [expr {$x + 2}] $top
    box values [nm [expr {$x - 2}]] [nm 0] [nm [expr {$x + 2}]] [nm $top]
    label $name c m5
    port make $order
    incr order
}
rect m2 [expr {-$edge}] 0.2 $edge 0.7
box values [nm [expr {-$edge}]] [nm 0.2] [nm $edge] [nm 0.7]
label vss c m2
port make $order
incr order
for {set k 0} {$k < 16} {incr k} {
    for {set r 0} {$r < 4} {incr r} {
        set c [lsearch [lindex $unit_map $r] $k]
        if {$c >= 0} break
    }
    set y [expr {$by + $tile_h * $r + [fslot $c]}]
    rect m2 [expr {-$edge}] $y [expr {-$edge + 1.0}] [expr {$y + 0.3}]
    box values [nm [expr {-$edge}]] [nm $y] [nm [expr {-$edge + 1.0}]] [nm [expr {$y + 0.3}]]
    label f$k w m2
    port make $order
    incr order
}

# output
file mkdir build/layout
gds write build/layout/fine_bank.gds
quit -noprompt
