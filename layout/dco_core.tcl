# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dco_core.tcl

drc off
units internal
snap internal

proc nm {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# drawn parts
# They are read only, to write them out as they were checked on their own.
gds readonly true
foreach part {coarse_bank fine_bank dco_pair} {
    gds read build/layout/$part.gds
}

# stack heights
# The parts do not quite abut. The fine bank's met3 corners come within
# 0.8 um of the coarse bank's top MIMs, where 1.34 um is needed, so it sits
# 0.6 um higher. The pair's MIM plates at its lower edge overlap the fine
# bank's upper plates in x, so the pair sits 1.5 um higher. The trunks are
# bridged across both gaps.
set coarse_y 27.0
set coarse_top [expr {$coarse_y + 96.64}]
set fine_y [expr {$coarse_top + 0.6}]
set fine_top [expr {$fine_y + 111.5}]
set pair_y [expr {$fine_top + 1.5 + 12.2}]
set top [expr {$pair_y + 33.8}]

cellname create dco_core
load dco_core
foreach {part y} [list coarse_bank $coarse_y fine_bank $fine_y dco_pair $pair_y] {
    box values 0 [nm $y] 0 [nm $y]
    getcell $part child 0 0 parent 0 [nm $y]
}

# trunks across the gaps
twin m5 4.0 $coarse_top 8.0 $fine_y
twin m5 4.0 $fine_top 8.0 [expr {$pair_y - 12.2}]

# vss from the coarse bank's ground lines to the fine bank's strap
for {set column 1} {$column <= 13} {incr column} {
    set x [expr {5.77 + 4.48 * $column}]
    twin m2 $x $coarse_top [expr {$x + 0.26}] [expr {$fine_y + 0.2}]
}

# vss up the centre to the pair's tap ring
rect m1 -0.5 [expr {$fine_y + 0.2}] 0.5 [expr {$pair_y - 7.9}]
rect via1 -0.5 [expr {$fine_y + 0.2}] 0.5 [expr {$fine_y + 0.7}]

# fine controls out to the coarse bank's edge
set edge -74.68
set fine_lines {f14 20.15 f2 20.70 f0 21.25 f10 21.80 f6 41.50 f8 42.05 f12 42.60 f5 43.15
    f4 62.85 f9 63.40 f13 63.95 f3 64.50 f11 84.20 f1 84.75 f15 85.30 f7 85.85}
foreach {name y} $fine_lines {
    rect m2 $edge [expr {$fine_y + $y}] -65.5 [expr {$fine_y + $y + 0.3}]
}

# ports
port_label tp m5 -8.0 [expr {$top - 2.0}] -4.0 $top 1
port_label tn m5 4.0 [expr {$top - 2.0}] 8.0 $top 2
set pair_edge -101.0
set index 3
foreach {name layer y1 y2} {vdd m1 33.0 33.8 vss m1 11.5 12.3 ibias m3 25.0 25.4 en m3 18.6 19.0} {
    port_label $name $layer $pair_edge [expr {$pair_y + $y1}] [expr {$pair_edge + 1.0}] [expr {$pair_y + $y2}] $index
    incr index
}
for {set bit 0} {$bit <= 8} {incr bit} {
    set y [expr {$coarse_y - 1.3 - 0.55 * $bit}]
    port_label c$bit m1 $edge [expr {$y - 0.165}] [expr {$edge + 0.4}] [expr {$y + 0.165}] $index
    incr index
}
for {set bit 0} {$bit < 16} {incr bit} {
    set y [expr {$fine_y + [dict get $fine_lines f$bit]}]
    port_label f$bit m2 $edge $y [expr {$edge + 0.4}] [expr {$y + 0.3}] $index
    incr index
}

# output
select top cell
puts "dco_core bbox [box values]"
file mkdir build/layout
gds write build/layout/dco_core.gds
quit -noprompt
