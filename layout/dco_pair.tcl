# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dco_pair.tcl

set top dco_pair
set out build/layout
set gendir $out/gen
file mkdir $gendir

# Drawing helpers
proc u {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

set cuts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

set metals {li m1 m2 m3 m4 m5}
set contacts {{} mcon via1 via2 via3 via4}

# Via stack between two levels
proc stack {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level <= $hi} {incr level} {
        set grow [expr {$level == 5 ? 0.13 : ($level == 0 ? 0.0 : 0.06)}]
        rect [lindex $::metals $level] [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        if {$level > $lo} {
            cut [lindex $::contacts $level] $x1 $y1 $x2 $y2
        }
    }
}

# Generated cells and their geometry
proc geometry {cell} {
    if {[info exists ::geomcache($cell)]} {return $::geomcache($cell)}
    cellname filepath $cell $::gendir
    writeall force $cell
    set handle [open $::gendir/$cell.mag]
    set text [read $handle]
    close $handle
    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes bbox [list [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]]
        }
    }
    set ::geomcache($cell) $shapes
    return $shapes
}

proc place {inst device params x y {flip 0}} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    set shapes [geometry $cell]
    box values 0 0 0 0
    set orient [expr {$flip ? "h" : "0"}]
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $inst
    set ::placed($inst) [list $x $y $flip $shapes]
}

# Placed shapes, sorted by x
proc shapes {inst layer} {
    lassign $::placed($inst) x y flip all
    set result {}
    if {![dict exists $all $layer]} {return {}}
    foreach r [dict get $all $layer] {
        lassign $r a b c d
        if {$flip} {
            lappend result [list [expr {$x - $c}] [expr {$y + $b}] [expr {$x - $a}] [expr {$y + $d}]]
        } else {
            lappend result [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $result]]
}

proc stripes {inst} {
    set found [shapes $inst ndiffc]
    if {$found eq {}} {set found [shapes $inst pdiffc]}
    return $found
}

proc centre {r} {
    lassign $r a b c d
    list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]
}


load $top

# Cross-coupled pair
# In the cross-quad each side's trunk serves one drain and one gate directly,
# so the other drains cross below the lower row and the other gates above the
# upper row.
set rowUpper 22.5
set rowLower 16.5
set pairUnit {w 2 l 0.15 nf 12}
place pair_pp_upper sky130_fd_pr__nfet_01v8 $pairUnit -6 $rowUpper
place pair_pn_upper sky130_fd_pr__nfet_01v8 $pairUnit 6 $rowUpper 1
place pair_pn_lower sky130_fd_pr__nfet_01v8 $pairUnit -6 $rowLower
place pair_pp_lower sky130_fd_pr__nfet_01v8 $pairUnit 6 $rowLower 1

proc pair_unit {inst drainBand} {
    lassign $::placed($inst) xc yc
    set inward [expr {$xc < 0 ? 1 : -1}]

    # gate bars joined at both ends
    foreach pad [shapes $inst polycont] {
        lassign $pad a b c d
        if {$b > $yc} {set top [list [expr {$b - 0.03}] [expr {$d + 0.03}]]} \
        else {set bottom [list [expr {$b - 0.03}] [expr {$d + 0.03}]]}
    }
    foreach bar [list $top $bottom] {
        rect m1 [expr {$xc - 3.45}] [lindex $bar 0] [expr {$xc + 3.45}] [lindex $bar 1]
    }
    foreach side {-1 1} {
        rect m1 [expr {$xc + $side * 3.19}] [lindex $bottom 0] [expr {$xc + $side * 3.45}] [lindex $top 1]
    }
    set inner [expr {$xc + $inward * 3.45}]
    rect m1 $inner [expr {$yc + 1.075}] [expr {-$inward * 1.8}] [expr {$yc + 1.475}]

    # drain and source bands
    set sign [expr {$drainBand eq "top" ? 1 : -1}]
    set index 0
    foreach s [stripes $inst] {
        lassign [centre $s] x
        set band [expr {$index % 2 ? $sign : -$sign}]
        rect m1 [expr {$x - 0.13}] [expr {$yc + $band * 0.17}] [expr {$x + 0.13}] [expr {$yc + $band * 0.93}]
        cut via1 [expr {$x - 0.13}] [expr {$yc + $band * 0.2}] [expr {$x + 0.13}] [expr {$yc + $band * 0.9}]
        incr index
    }

    # substrate ring to vss strips
    foreach edge [shapes $inst psubdiffcont] {
        lassign $edge a b c d
        if {$c - $a < 1.0} continue
        cut mcon [expr {$xc - 2.9}] $b [expr {$xc + 2.9}] $d
        set outer [expr {$xc - $inward * 4.4}]
        rect m1 [expr {$xc + $inward * 3.0}] [expr {$b - 0.03}] $outer [expr {$d + 0.03}]
    }
}

pair_unit pair_pp_upper top
pair_unit pair_pn_upper top
pair_unit pair_pn_lower bottom
pair_unit pair_pp_lower bottom

# upper drains straight up to their own trunks
foreach xc {-6 6} {
    rect m2 [expr {$xc - 2.9}] [expr {$rowUpper + 0.15}] [expr {$xc + 2.9}] [expr {$rowUpper + 0.95}]
    set x1 [expr {$xc - 1.8}]
    set x2 [expr {$xc + 1.8}]
    cut via2 $x1 [expr {$rowUpper + 0.25}] $x2 [expr {$rowUpper + 0.85}]
    rect m4 [expr {$xc - 2}] [expr {$rowUpper + 1.1}] [expr {$xc + 2}] [expr {$rowUpper + 2.9}]
    cut via3 $x1 [expr {$rowUpper + 1.2}] $x2 [expr {$rowUpper + 2.8}]
    cut via4 $x1 [expr {$rowUpper + 1.2}] $x2 [expr {$rowUpper + 2.8}]
}
rect m3 -8 [expr {$rowUpper + 0.15}] -4 [expr {$rowUpper + 2.9}]
rect m3 4 [expr {$rowUpper + 0.15}] 8 [expr {$rowUpper + 3.9}]

# upper gates cross above the upper row
# The tn line runs outside here and the tp line in the lower crossing, so the
# trunks see equal loads.
set gateY [expr {$rowUpper + 1.275}]
cut via1 1.85 [expr {$gateY - 0.2}] 2.25 [expr {$gateY + 0.2}]
rect m2 1.79 [expr {$gateY - 0.26}] 2.31 [expr {$gateY + 0.26}]
cut via2 1.85 [expr {$gateY - 0.2}] 2.25 [expr {$gateY + 0.2}]
rect m3 1.79 [expr {$gateY - 0.26}] 2.31 [expr {$rowUpper + 2.9}]
rect m3 -8 [expr {$rowUpper + 2.3}] 2.31 [expr {$rowUpper + 2.9}]
cut via1 -2.25 [expr {$gateY - 0.2}] -1.85 [expr {$gateY + 0.2}]
rect m2 -2.31 [expr {$gateY - 0.26}] -1.79 [expr {$rowUpper + 3.9}]
cut via2 -2.25 [expr {$rowUpper + 3.4}] -1.85 [expr {$rowUpper + 3.8}]
rect m3 -2.31 [expr {$rowUpper + 3.3}] 8 [expr {$rowUpper + 3.9}]

# lower gates straight up to their own trunks
set gateY [expr {$rowLower + 1.275}]
foreach side {-1 1} {
    set xe [expr {$side * 2.05}]
    cut via1 [expr {$xe - 0.2}] [expr {$gateY - 0.2}] [expr {$xe + 0.2}] [expr {$gateY + 0.2}]
    rect m2 [expr {$xe - 0.26}] [expr {$gateY - 0.26}] [expr {$xe + 0.26}] [expr {$gateY + 0.26}]
    cut via2 [expr {$xe - 0.2}] [expr {$gateY - 0.2}] [expr {$xe + 0.2}] [expr {$gateY + 0.2}]
    rect m3 [expr {$side * 8}] [expr {$rowLower + 0.95}] [expr {$side * 1.79}] [expr {$rowLower + 1.6}]
    rect m3 [expr {$side * 8}] [expr {$rowLower + 0.2}] [expr {$side * 4}] [expr {$rowLower + 1.6}]
    rect m4 [expr {$side * 8}] [expr {$rowLower + 0.2}] [expr {$side * 4}] [expr {$rowLower + 1.6}]
    cut via3 [expr {$side * 7.8}] [expr {$rowLower + 0.3}] [expr {$side * 4.2}] [expr {$rowLower + 1.5}]
    cut via4 [expr {$side * 7.8}] [expr {$rowLower + 0.3}] [expr {$side * 4.2}] [expr {$rowLower + 1.5}]
}

# lower drains cross below the lower row
rect m2 -8.9 [expr {$rowLower - 3.4}] -3.1 [expr {$rowLower - 0.15}]
cut via2 -8.7 [expr {$rowLower - 3.3}] -3.3 [expr {$rowLower - 2.5}]
rect m3 -8.9 [expr {$rowLower - 3.4}] 8 [expr {$rowLower - 2.4}]
rect m3 4 [expr {$rowLower - 3.6}] 8 [expr {$rowLower - 2.2}]
rect m4 4 [expr {$rowLower - 3.6}] 8 [expr {$rowLower - 2.2}]
cut via3 4.2 [expr {$rowLower - 3.5}] 7.8 [expr {$rowLower - 2.3}]
cut via4 4.2 [expr {$rowLower - 3.5}] 7.8 [expr {$rowLower - 2.3}]
rect m2 3.1 [expr {$rowLower - 5.2}] 8.9 [expr {$rowLower - 0.15}]
cut via2 3.3 [expr {$rowLower - 5.1}] 8.7 [expr {$rowLower - 4.3}]
rect m3 -8 [expr {$rowLower - 5.2}] 8.9 [expr {$rowLower - 4.2}]
rect m3 -8 [expr {$rowLower - 5.4}] -4 [expr {$rowLower - 4.0}]
rect m4 -8 [expr {$rowLower - 5.4}] -4 [expr {$rowLower - 4.0}]
cut via3 -7.8 [expr {$rowLower - 5.3}] -4.2 [expr {$rowLower - 4.1}]
cut via4 -7.8 [expr {$rowLower - 5.3}] -4.2 [expr {$rowLower - 4.1}]

# common source
foreach xc {-6 6} {
    rect m2 [expr {$xc - 3.01}] [expr {$rowLower + 0.15}] [expr {$xc + 3.01}] [expr {$rowUpper - 0.15}]
}
rect m2 -9.01 [expr {$rowLower + 2.1}] 9.01 [expr {$rowUpper - 2.1}]

# pair vss rails
foreach side {-1 1} {
    rect m1 [expr {$side * 10.3}] 7.7 [expr {$side * 10.9}] [expr {$rowUpper + 1.9}]
}

# Tail mirror
set pitchX 3.72
set pitchY 5.26
set mirrorUnit {w 4 l 1 nf 2 botc 0}

proc unit_kind {row column} {
    if {$row == 0 && $column == 0} {return diode}
    if {abs($column) == 6 || ($row == 0 && abs($column) == 5)} {return dummy}
    return tail
}

foreach row {-1 0 1} {
    foreach column {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6} {
        set kind [unit_kind $row $column]
        set inst mirror_[expr {$row + 1}]_[expr {$column + 6}]
        set x [expr {$column * $pitchX}]
        set y [expr {$row * $pitchY}]
        place $inst sky130_fd_pr__nfet_01v8 $mirrorUnit $x $y
        lassign [stripes $inst] left middle right
        set stripeBottom [lindex $left 1]

        # sources to the ring line below
        foreach s [list $left $right] {
            lassign [centre $s] xs
            rect m1 [expr {$xs - 0.115}] [expr {$y - 2.6}] [expr {$xs + 0.115}] [expr {$stripeBottom + 0.05}]
        }
        set pads [shapes $inst polycont]
        set padLow [expr {[lindex $pads 0 1] - 0.03}]
        set padHigh [expr {[lindex $pads 0 3] + 0.03}]
        switch $kind {
            dummy {
                lassign [centre $middle] xs
                rect m1 [expr {$xs - 0.115}] [expr {$y - 2.6}] [expr {$xs + 0.115}] [expr {$stripeBottom + 0.05}]
                rect m1 [expr {$x - 1.125}] $padLow [expr {$x + 1.125}] [expr {$y + 2.6}]
            }
            diode {
                rect m1 [expr {$x - 1.125}] $padLow [expr {$x + 1.125}] $padHigh
                rect m1 [expr {$x - 0.115}] [expr {$y + 1.8}] [expr {$x + 0.115}] [expr {$padLow + 0.05}]
                rect m1 [expr {$x - 0.13}] [expr {$y + 0.27}] [expr {$x + 0.13}] [expr {$y + 1.53}]
                cut via1 [expr {$x - 0.13}] [expr {$y + 0.3}] [expr {$x + 0.13}] [expr {$y + 1.5}]
                rect m2 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + 1.6}]
                cut via2 [expr {$x - 0.2}] [expr {$y + 0.3}] [expr {$x + 0.2}] [expr {$y + 1.5}]
                rect m3 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + 1.6}]
                cut via3 [expr {$x - 0.2}] [expr {$y + 0.3}] [expr {$x + 0.2}] [expr {$y + 1.5}]
                # The bias line goes on under the tn trunk as well, so both
                # trunks couple to it alike.
                rect m4 -28.8 [expr {$y + 0.2}] 8.6 [expr {$y + 1.6}]
            }
            tail {
                rect m1 [expr {$x - 0.13}] [expr {$y + 0.22}] [expr {$x + 0.13}] [expr {$y + 1.58}]
                cut via1 [expr {$x - 0.13}] [expr {$y + 0.25}] [expr {$x + 0.13}] [expr {$y + 1.55}]
                rect m1 [expr {$x - 1.125}] $padLow [expr {$x + 1.125}] $padHigh
            }
        }
    }
}

# gate bars and drain straps along each row
foreach row {-1 0 1} {
    set y [expr {$row * $pitchY}]
    set run {}
    foreach column {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7} {
        if {$column <= 6 && [unit_kind $row $column] eq "tail"} {
            lappend run $column
            continue
        }
        if {$run ne {}} {
            set x1 [expr {[lindex $run 0] * $pitchX}]
            set x2 [expr {[lindex $run end] * $pitchX}]
            rect m1 [expr {$x1 - 1.125}] [expr {$y + 2.005}] [expr {$x2 + 1.125}] [expr {$y + 2.235}]
            rect m2 [expr {$x1 - 0.5}] [expr {$y + 0.2}] [expr {$x2 + 0.5}] [expr {$y + 1.6}]
            foreach c $run {
                if {$c == 0} continue
                set x [expr {$c * $pitchX}]
                cut via2 [expr {$x - 0.45}] [expr {$y + 0.3}] [expr {$x + 0.45}] [expr {$y + 1.5}]
            }
            set run {}
        }
    }
}

# ring lines to vss
foreach line {-1.5 -0.5 0.5 1.5} {
    set y [expr {$line * $pitchY}]
    rect m1 -25.2 [expr {$y - 0.115}] 25.2 [expr {$y + 0.115}]
    foreach column {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6} {
        set x [expr {$column * $pitchX}]
        cut mcon [expr {$x - 1.3}] [expr {$y - 0.085}] [expr {$x + 1.3}] [expr {$y + 0.085}]
    }
}
foreach side {-1 1} {
    rect m1 [expr {$side * 24.6}] -8.0 [expr {$side * 25.2}] 8.0
}
rect m1 -25.2 8.0 -24.6 12.3

# tail drains up to the pair
foreach column {-5 -4 -3 -2 -1 1 2 3 4 5} {
    set x [expr {$column * $pitchX}]
    rect m3 [expr {$x - 0.6}] [expr {0.2 - $pitchY}] [expr {$x + 0.6}] 9.5
}
rect m3 -19.2 8.5 19.2 9.5
rect m2 -1.4 8.5 1.4 [expr {$rowUpper - 2.1}]
cut via2 -1.3 8.6 1.3 9.4

# tail gates down to the filter
foreach xt {-13.02 -5.58 5.58 13.02} {
    rect m3 [expr {$xt - 0.3}] -10.6 [expr {$xt + 0.3}] [expr {$pitchY + 2.4}]
    foreach row {-1 0 1} {
        set y [expr {$row * $pitchY}]
        rect m1 [expr {$xt - 0.2}] [expr {$y + 1.96}] [expr {$xt + 0.2}] [expr {$y + 2.34}]
        cut via1 [expr {$xt - 0.13}] [expr {$y + 2.02}] [expr {$xt + 0.13}] [expr {$y + 2.28}]
        rect m2 [expr {$xt - 0.2}] [expr {$y + 1.96}] [expr {$xt + 0.2}] [expr {$y + 2.34}]
        cut via2 [expr {$xt - 0.14}] [expr {$y + 2.01}] [expr {$xt + 0.14}] [expr {$y + 2.29}]
    }
}
rect m3 -31.0 -10.6 13.32 -9.4

# Filter, start-up bypass and enable logic
set left -101.0
set railVss {11.5 12.3}
set railVdd {33.0 33.8}
# Static nets stand beside tgate and ibias, so little couples across the filter.
set nets {tgate en bypass_n bypass bystack expired armed timing enb ibias}
set index 0
foreach net $nets {
    set track($net) [expr {18.0 + 0.8 * $index}]
    incr index
}
set trackEnd [dict create tgate -29.4 ibias -27.4]

proc pin_to {x1 x2 yFrom target} {
    if {$target eq "vss"} {
        set yTo [expr {[lindex $::railVss 0] + 0.1}]
        set yVia [expr {([lindex $::railVss 0] + [lindex $::railVss 1]) / 2.0}]
        rect m2 $x1 $yFrom $x2 $yTo
        set xm [expr {($x1 + $x2) / 2.0}]
        cut via1 [expr {$xm - 0.13}] [expr {$yVia - 0.13}] [expr {$xm + 0.13}] [expr {$yVia + 0.13}]
    } elseif {$target eq "vdd"} {
        set yTo [expr {[lindex $::railVdd 1] - 0.1}]
        set yVia [expr {([lindex $::railVdd 0] + [lindex $::railVdd 1]) / 2.0}]
        rect m2 $x1 $yFrom $x2 $yTo
        set xm [expr {($x1 + $x2) / 2.0}]
        cut via1 [expr {$xm - 0.13}] [expr {$yVia - 0.13}] [expr {$xm + 0.13}] [expr {$yVia + 0.13}]
    } else {
        set yt $::track($target)
        set yTo [expr {$yt > $yFrom ? $yt + 0.2 : $yt - 0.2}]
        rect m2 $x1 $yFrom $x2 $yTo
        set xm [expr {($x1 + $x2) / 2.0}]
        cut via2 [expr {$xm - 0.15}] [expr {$yt - 0.15}] [expr {$xm + 0.15}] [expr {$yt + 0.15}]
    }
}

# Single-finger logic device
proc logic_device {inst device params x row pins} {
    set base [expr {$row eq "n" ? 13.0 : 27.0}]
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    set ybox [lindex [dict get [geometry $cell] bbox] 0 1]
    set y [expr {$base - $ybox}]
    place $inst $device $params $x $y
    set up [expr {$row eq "n"}]
    set channel [expr {$up ? "up" : "down"}]

    # gate
    set pads [lsort -real -index 1 [shapes $inst polycont]]
    set pad [expr {$up ? [lindex $pads end] : [lindex $pads 0]}]
    lassign $pad a b c d
    set gx [expr {($a + $c) / 2.0}]
    if {$up} {set g1 [expr {$b - 0.03}]; set g2 [expr {$g1 + 0.4}]} \
    else {set g2 [expr {$d + 0.03}]; set g1 [expr {$g2 - 0.4}]}
    rect m1 [expr {$gx - 0.2}] $g1 [expr {$gx + 0.2}] $g2
    set gy [expr {($g1 + $g2) / 2.0}]

    # The unused short pad alone is under the minimum met1 area.
    lassign [expr {$up ? [lindex $pads 0] : [lindex $pads end]}] a b c d
    if {$c - $a < 1.0} {
        rect m1 [expr {$gx - 0.25}] [expr {$b - 0.03}] [expr {$gx + 0.25}] [expr {$d + 0.03}]
    }
    cut via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
    rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.18}] [expr {$gx + 0.15}] [expr {$gy + 0.18}]
    pin_to [expr {$gx - 0.15}] [expr {$gx + 0.15}] $gy [dict get $pins g]

    # source and drain
    lassign [stripes $inst] left right
    foreach {terminal s side} [list s $left -1 d $right 1] {
        lassign [centre $s] xs ys
        set target [dict get $pins $terminal]
        rect m1 [expr {$xs - 0.13}] [expr {$ys - 0.16}] [expr {$xs + 0.13}] [expr {$ys + 0.16}]
        cut via1 [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] [expr {$ys + 0.13}]
        set rail [expr {$target eq "vss" || $target eq "vdd"}]
        if {!$rail && abs($xs - $gx) < 0.6} {
            set xj [expr {$xs + $side * 0.54}]
            rect m2 [expr {min($xs, $xj) - 0.15}] [expr {$ys - 0.18}] [expr {max($xs, $xj) + 0.15}] [expr {$ys + 0.18}]
            pin_to [expr {$xj - 0.15}] [expr {$xj + 0.15}] [expr {$ys - 0.15 * ($up ? 1 : -1)}] $target
        } else {
            rect m2 [expr {$xs - 0.15}] [expr {$ys - 0.18}] [expr {$xs + 0.15}] [expr {$ys + 0.18}]
            pin_to [expr {$xs - 0.15}] [expr {$xs + 0.15}] $ys $target
        }
    }
    tie_ring $inst $row
}

# Guard ring to its rail
proc tie_ring {inst row} {
    set layer [expr {$row eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set edges {}
    foreach e [shapes $inst $layer] {
        lassign $e a b c d
        if {$c - $a > $d - $b} {lappend edges $e}
    }
    set edges [lsort -real -index 1 $edges]
    if {$row eq "n"} {
        lassign [lindex $edges 0] a b c d
        set y2 [expr {[lindex $::railVss 1] - 0.05}]
        rect m1 $a $y2 $c [expr {$d + 0.03}]
    } else {
        lassign [lindex $edges end] a b c d
        set y2 [expr {[lindex $::railVdd 0] + 0.05}]
        rect m1 $a [expr {$b - 0.03}] $c $y2
    }
    cut mcon [expr {$a + 0.06}] $b [expr {$c - 0.06}] $d
}

# rails and tracks
rect m1 $left [lindex $railVss 0] -24.6 [lindex $railVss 1]
rect m1 $left [lindex $railVdd 0] -27.0 [lindex $railVdd 1]
foreach net $nets {
    set end [expr {[dict exists $trackEnd $net] ? [dict get $trackEnd $net] : -30.0}]
    rect m3 $left [expr {$track($net) - 0.2}] $end [expr {$track($net) + 0.2}]
}

# enable inverter, one-shot and bypass gates
logic_device xenn sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} -78 n {g en d enb s vss}
logic_device xoff sky130_fd_pr__nfet_01v8 {w 1 l 0.15} -72 n {g enb d ibias s vss}
logic_device xdln sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} -66 n {g en d timing s vss}
logic_device xexn sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} -60 n {g armed d expired s vss}
logic_device xbyn1 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} -54 n {g enb d bypass s vss}
logic_device xbyn2 sky130_fd_pr__nfet_01v8 {w 0.42 l 4} -47 n {g expired d bypass s vss}
logic_device xbin sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} -40 n {g bypass d bypass_n s vss}
logic_device xenp sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15} -75 p {g en d enb s vdd}
logic_device xdlp sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} -69 p {g en d armed s vdd}
logic_device xexp sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15} -63 p {g armed d expired s vdd}
logic_device xbyp1 sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15} -57 p {g enb d bystack s vdd}
logic_device xbyp2 sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15} -51 p {g expired d bypass s bystack}
logic_device xbip sky130_fd_pr__pfet_01v8 {w 0.42 l 4} -43.5 p {g bypass d bypass_n s vdd}

# transmission gate across the filter resistor
set params {w 2 l 0.15 nf 2}
set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$params]
set x -34.0
set y [expr {13.0 - [lindex [dict get [geometry $cell] bbox] 0 1]}]
place xswn sky130_fd_pr__nfet_01v8 $params $x $y
foreach pad [shapes xswn polycont] {
    lassign $pad a b c d
    if {$b > $y} {set upperPad [list $a [expr {$b - 0.03}] $c [expr {$d + 0.03}]]} \
    else {set lowerPad [list $a [expr {$b - 0.03}] $c [expr {$d + 0.03}]]}
}
rect m1 [expr {$x - 0.98}] [lindex $upperPad 1] [lindex $upperPad 2] [lindex $upperPad 3]
rect m1 [expr {$x - 0.98}] [lindex $lowerPad 1] [lindex $lowerPad 2] [lindex $lowerPad 3]
rect m1 [expr {$x - 0.98}] [lindex $lowerPad 1] [expr {$x - 0.75}] [lindex $upperPad 3]
rect m1 [expr {$x - 0.98}] [lindex $upperPad 1] [expr {$x - 0.58}] [expr {[lindex $upperPad 1] + 0.4}]
set gy [expr {[lindex $upperPad 1] + 0.2}]
cut via1 [expr {$x - 0.91}] [expr {$gy - 0.13}] [expr {$x - 0.65}] [expr {$gy + 0.13}]
rect m2 [expr {$x - 0.93}] [expr {$gy - 0.18}] [expr {$x - 0.63}] [expr {$gy + 0.18}]
pin_to [expr {$x - 0.93}] [expr {$x - 0.63}] $gy bypass
lassign [stripes xswn] s0 s1 s2
rect m1 [expr {$x - 0.13}] [expr {$y + 0.17}] [expr {$x + 0.13}] [expr {$y + 0.93}]
cut via1 [expr {$x - 0.13}] [expr {$y + 0.2}] [expr {$x + 0.13}] [expr {$y + 0.9}]
rect m2 [expr {$x - 0.15}] [expr {$y + 0.15}] [expr {$x + 0.15}] [expr {$y + 0.95}]
pin_to [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] ibias
foreach s [list $s0 $s2] {
    lassign [centre $s] xs
    rect m1 [expr {$xs - 0.13}] [expr {$y - 0.93}] [expr {$xs + 0.13}] [expr {$y - 0.17}]
    cut via1 [expr {$xs - 0.13}] [expr {$y - 0.9}] [expr {$xs + 0.13}] [expr {$y - 0.2}]
}
rect m2 [expr {$x - 0.61}] [expr {$y - 0.95}] [expr {$x + 1.5}] [expr {$y - 0.15}]
pin_to [expr {$x + 1.2}] [expr {$x + 1.5}] [expr {$y - 0.95}] tgate
tie_ring xswn n

set params {w 4 l 0.35 nf 4}
set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt {*}$params]
set x -30.0
set y [expr {27.0 - [lindex [dict get [geometry $cell] bbox] 0 1]}]
place xswp sky130_fd_pr__pfet_01v8_lvt $params $x $y
set low {}
set high {}
foreach pad [shapes xswp polycont] {
    lassign $pad a b c d
    if {$b < $y} {lappend low $pad} else {lappend high $pad}
}
rect m1 [expr {[lindex $high 0 0] - 0.03}] [expr {[lindex $high 0 1] - 0.03}] \
    [expr {[lindex $high end 2] + 0.03}] [expr {[lindex $high 0 3] + 0.03}]
set gb [expr {[lindex $low 0 1] - 0.03}]
set gt [expr {[lindex $low 0 3] + 0.03}]
rect m1 [expr {$x - 1.9}] $gb [expr {[lindex $low end 2] + 0.03}] $gt
rect m1 [expr {$x - 1.9}] [expr {$gt - 0.4}] [expr {$x - 1.5}] $gt
set gy [expr {$gt - 0.2}]
cut via1 [expr {$x - 1.83}] [expr {$gy - 0.13}] [expr {$x - 1.57}] [expr {$gy + 0.13}]
rect m2 [expr {$x - 1.85}] [expr {$gy - 0.18}] [expr {$x - 1.55}] [expr {$gy + 0.18}]
pin_to [expr {$x - 1.85}] [expr {$x - 1.55}] $gy bypass_n
set index 0
foreach s [stripes xswp] {
    lassign [centre $s] xs
    if {$index % 2} {
        rect m1 [expr {$xs - 0.13}] [expr {$y + 0.17}] [expr {$xs + 0.13}] [expr {$y + 1.88}]
        cut via1 [expr {$xs - 0.13}] [expr {$y + 0.2}] [expr {$xs + 0.13}] [expr {$y + 1.85}]
    } else {
        rect m1 [expr {$xs - 0.13}] [expr {$y - 1.88}] [expr {$xs + 0.13}] [expr {$y - 0.17}]
        cut via1 [expr {$xs - 0.13}] [expr {$y - 1.85}] [expr {$xs + 0.13}] [expr {$y - 0.2}]
    }
    incr index
}
rect m2 [expr {$x - 1.45}] [expr {$y - 1.9}] [expr {$x + 1.45}] [expr {$y - 0.15}]
pin_to [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$y - 1.9}] tgate
rect m2 [expr {$x - 0.8}] [expr {$y + 0.15}] [expr {$x + 2.45}] [expr {$y + 1.9}]
pin_to [expr {$x + 2.15}] [expr {$x + 2.45}] [expr {$y + 1.9}] ibias
tie_ring xswp p

# Resistors
# Straight segments are joined in series by met1, because the kit's snake
# extracts 3 to 7 % short of its nominal length. The heads already carry met1
# and mcon, so no mcon is drawn over them.
proc resistor {inst params x ends} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]
    set y [expr {10.0 - [lindex [dict get [geometry $cell] bbox] 0 3]}]
    place $inst sky130_fd_pr__res_high_po_0p35 $params $x $y
    set heads [shapes $inst xpolycontact]
    foreach contact $heads {
        lassign $contact a b c d
        rect m1 $a [expr {$b + 0.1}] $c [expr {$d - 0.1}]
    }
    set segments [expr {[llength $heads] / 2}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set pick [expr {$i % 2 ? 0 : 1}]
        lassign [lindex $heads [expr {2 * $i + $pick}]] a b
        lassign [lindex $heads [expr {2 * $i + 2 + $pick}]] - - c d
        rect m1 $a [expr {$b + 0.1}] $c [expr {$d - 0.1}]
    }
    foreach contact [list [lindex $heads 0] [lindex $heads end-1]] net $ends {
        lassign $contact a b c d
        set xm [expr {($a + $c) / 2.0}]
        cut via1 [expr {$xm - 0.13}] [expr {$b + 0.3}] [expr {$xm + 0.13}] [expr {$d - 0.3}]
        pin_to [expr {$xm - 0.15}] [expr {$xm + 0.15}] [expr {$b + 0.25}] $net
    }
    set edges {}
    foreach e [shapes $inst psubdiffcont] {
        lassign $e a b c d
        if {$c - $a > $d - $b} {lappend edges $e}
    }
    lassign [lindex [lsort -real -index 1 $edges] end] a b c d
    rect m1 $a [expr {$b - 0.03}] $c [expr {[lindex $::railVss 0] + 0.05}]
    cut mcon [expr {$a + 0.06}] $b [expr {$c - 0.06}] $d
}
resistor xrtg {l 12.5 nx 4 snake 0} -96.0 {ibias tgate}
resistor xdlr {l 15 nx 8 snake 0} -88.0 {armed timing}

# Capacitors
proc capacitor {inst x net} {
    place $inst sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $x -1.0
    set yt $::track($net)
    rect m4 [expr {$x - 1.0}] 9.0 [expr {$x + 1.0}] [expr {$yt + 0.3}]
    cut via3 [expr {$x - 0.8}] [expr {$yt - 0.17}] [expr {$x + 0.8}] [expr {$yt + 0.17}]
    set x1 [expr {$x - 9.0}]
    set x2 [expr {$x - 5.0}]
    rect m3 $x1 9.0 $x2 [lindex $::railVss 1]
    stack 1 3 [expr {$x1 + 0.1}] [expr {[lindex $::railVss 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $::railVss 1] - 0.1}]
}
capacitor xctg -44.0 tgate
capacitor xdlc -70.0 armed

# bias and tail gate from the mirror
rect m4 -28.8 0.2 -28.0 [expr {$track(ibias) + 0.3}]
cut via3 -28.7 [expr {$track(ibias) - 0.17}] -28.1 [expr {$track(ibias) + 0.17}]
cut via3 -30.9 -10.5 -30.3 -9.5
rect m4 -31.0 -10.6 -30.2 [expr {$track(tgate) + 0.3}]
cut via3 -30.9 [expr {$track(tgate) - 0.17}] -30.3 [expr {$track(tgate) + 0.17}]

# Cuts go in last, since paint over a contact replaces it.
foreach c $cuts {
    lassign $c layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Tank trunks over the full height
select top cell
lassign [box values] x1 y1 x2 y2
set bottom [expr {$y1 / 200.0}]
set top_y [expr {$y2 / 200.0}]
rect m5 -8 $bottom -4 $top_y
rect m5 4 $bottom 8 $top_y

# Ports
proc port_label {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
port_label tp m5 -8 [expr {$top_y - 2}] -4 $top_y
port_label tn m5 4 [expr {$top_y - 2}] 8 $top_y
port_label vdd m1 $left [lindex $railVdd 0] [expr {$left + 1}] [lindex $railVdd 1]
port_label vss m1 $left [lindex $railVss 0] [expr {$left + 1}] [lindex $railVss 1]
port_label ibias m3 $left [expr {$track(ibias) - 0.2}] [expr {$left + 1}] [expr {$track(ibias) + 0.2}]
port_label en m3 $left [expr {$track(en) - 0.2}] [expr {$left + 1}] [expr {$track(en) + 0.2}]

select top cell
puts "dco_pair bbox [box values]"
cellname filepath $top $out
writeall force $top
gds write $out/$top.gds
quit -noprompt
