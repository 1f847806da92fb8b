# ------------------------------------------------------------------------------
# scbank.tcl    switched capacitor, trim bank and sample-hold
# ------------------------------------------------------------------------------

source layout/lib.tcl

# ------------------------------------------------------------------------------
# Sizes, as in tools/scbank_sch.py
# ------------------------------------------------------------------------------

set mim_area       2.0
set mim_edge       0.15
set plate_side     4.22
set fixed_plates   121
set switched_extra 384
set growth         0.0068
set units          63
set unit_switch    0.42
set phase_switch   1.0
set sample_switch  0.84
set sample_dummy   0.42
set switch_length  0.15
set c2_count       1
set c2_side        35.2
set hold_count     2
set hold_side      21.99

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Every plate sits in a cell of pitch x pitch_y with the row's band of wiring
# below it. A unit's top plate reaches its switch in the band above through a
# metal3 pad, which must keep 1.34 um from every capm (capm.11), so the band
# is 3.3 um.

set grid_size      16
set core_size      14
set pitch          7.1
set band           3.3
set pitch_y        [expr {$band + $plate_side}]
set track_y        {0.9 1.26 1.62}
set channel        3.5

cellname rename (UNNAMED) scbank
load scbank

proc snap5 {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

set fixed [expr {$fixed_plates * $mim_area * ($plate_side + $mim_edge) ** 2 + $switched_extra}]
set widths {}
for {set unit 0} {$unit < $units} {incr unit} {
    lappend widths [snap5 [expr {$fixed * $growth * (1 + $growth) ** $unit / ($mim_area * ($plate_side + $mim_edge)) - $mim_edge}]]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The core is the inner 14 x 14 cells less three at each corner, which leaves
# exactly the 184 plates of C_fix and the units. Units sit on a lattice that is
# symmetric about the centre, in point-symmetric pairs, so that every even code
# has its centroid at the centre. The pairs are taken in bit-reversed order to
# spread neighbouring codes over the array; the unpaired last unit sits next to
# the centre. The ring and the cut corners are dummies.

proc core_cut {r c} {
    global core_size
    set last [expr {$core_size - 1}]
    set r [expr {min($r, $last - $r)}]
    set c [expr {min($c, $last - $c)}]
    return [expr {$r + $c < 2}]
}

set lattice {}
for {set r 0} {$r < $core_size} {incr r} {
    for {set c 0} {$c < $core_size} {incr c} {
        if {![core_cut $r $c] && ($r + 2 * $c) % 3 == 0} {lappend lattice [list $r $c]}
    }
}
lappend lattice {0 11} {13 2} {1 12} {12 1}

set last [expr {$core_size - 1}]
set representatives {}
foreach position $lattice {
    lassign $position r c
    if {$r * $core_size + $c < ($last - $r) * $core_size + ($last - $c)} {lappend representatives $position}
}
set representatives [lsort -command {apply {{a b} {
    expr {[lindex $a 0] * 100 + [lindex $a 1] - [lindex $b 0] * 100 - [lindex $b 1]}
}}} $representatives]

set centre [expr {$last / 2.0}]
set nearest 0
set best 1e9
foreach position $representatives index [lsearch -all $representatives *] {
    lassign $position r c
    set distance [expr {($r - $centre) ** 2 + ($c - $centre) ** 2}]
    if {$distance < $best} {set best $distance; set nearest $index}
}
set pick [lindex $representatives $nearest]
set representatives [concat [lreplace $representatives $nearest $nearest] [list $pick]]
if {[llength $representatives] != 32} {error "unit lattice has [llength $representatives] pairs"}

proc reversed {index} {
    set result 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set result [expr {($result << 1) | (($index >> $bit) & 1)}]
    }
    return $result
}

array set plate {}
for {set r 0} {$r < $grid_size} {incr r} {
    for {set c 0} {$c < $grid_size} {incr c} {
        set inner_r [expr {$r - 1}]
        set inner_c [expr {$c - 1}]
        if {$inner_r < 0 || $inner_c < 0 || $inner_r > $last || $inner_c > $last || [core_cut $inner_r $inner_c]} {
            set plate($r,$c) dummy
        } else {
            set plate($r,$c) fixed
        }
    }
}
for {set pair 0} {$pair < 32} {incr pair} {
    lassign [lindex $representatives [reversed $pair]] r c
    foreach {unit row column} [list [expr {2 * $pair}] [expr {$r + 1}] [expr {$c + 1}] \
                                    [expr {2 * $pair + 1}] [expr {$last - $r + 1}] [expr {$last - $c + 1}]] {
        if {$unit < $units} {set plate($row,$column) $unit}
    }
}

set counts [dict create]
foreach key [array names plate] {dict incr counts [expr {[string is integer $plate($key)] ? "unit" : $plate($key)}]}
if {[dict get $counts fixed] != $fixed_plates || [dict get $counts unit] != $units} {
    error "array holds $counts"
}

# ------------------------------------------------------------------------------
# Plate cells
# ------------------------------------------------------------------------------
# C_fix: top plate to SW, bottom plate to the VSS rail of its band.
# Unit: bottom plate to SW, top plate up to its switch in the band above.
# Dummy: both plates on VSS.
# SW runs on metal4 in a strip under each core row, just below the plates.

set array_width  [expr {$grid_size * $pitch}]
set array_height [expr {$grid_size * $pitch_y}]
set ports {}

proc plate_cell {r c kind} {
    global pitch pitch_y band plate_side widths track_y tracks ports array_width channel unit_switch switch_length
    set x0 [expr {$c * $pitch}]
    set y0 [expr {$r * $pitch_y}]
    set cx [expr {$x0 + $pitch / 2.0}]
    set width [expr {[string is integer $kind] ? [lindex $widths $kind] : $plate_side}]
    set xl [expr {$cx - $width / 2.0}]
    set yc [expr {$y0 + $band}]
    set yt [expr {$yc + $plate_side}]

    rect metal3 [expr {$xl - 0.2}] [expr {$y0 + 1.4}] [expr {$xl + 1.2}] $yc
    switch $kind {
        fixed {
            mim $xl $yc $width $plate_side [expr {$cx - 0.4}] [expr {$yc + 0.2}]
            rect metal4 [expr {$cx - 0.4}] [expr {$y0 + 2.3}] [expr {$cx + 0.4}] [expr {$yc + 1.0}]
        }
        dummy {
            mim $xl $yc $width $plate_side [expr {$xl + 0.2}] [expr {$yc + 0.2}]
            via via3 [expr {$xl + 0.5}] [expr {$y0 + 2.6}]
            rect metal4 [expr {$xl + 0.25}] [expr {$y0 + 2.35}] [expr {$xl + 0.75}] [expr {$yc + 1.0}]
        }
        default {
            mim $xl $yc $width $plate_side [expr {$cx + 0.6}] [expr {$yt - 1.0}]
            via via3 [expr {$xl + 0.5}] [expr {$y0 + 2.6}]
        }
    }
    if {![string is integer $kind]} {
        via via2 [expr {$xl + 0.5}] [expr {$y0 + 1.75}]
        rect metal2 [expr {$xl + 0.31}] [expr {$y0 + 0.3}] [expr {$xl + 0.69}] [expr {$y0 + 1.75}]
        via via1 [expr {$xl + 0.5}] [expr {$y0 + 0.3}]
        return
    }

    # top plate up through a metal3 pad in the band above to the switch
    set yb [expr {$y0 + $pitch_y}]
    rect metal4 [expr {$cx + 0.75}] [expr {$yt - 1.0}] [expr {$cx + 1.25}] [expr {$yb + 1.9}]
    rect metal3 [expr {$cx + 0.75}] [expr {$yb + 1.4}] [expr {$cx + 1.75}] [expr {$yb + 1.9}]
    via via3 [expr {$cx + 1.0}] [expr {$yb + 1.65}]
    via via2 [expr {$cx + 1.5}] [expr {$yb + 1.65}]
    rect metal2 [expr {$cx + 1.31}] [expr {$yb + 1.65}] [expr {$cx + 1.69}] [expr {$yb + 2.4}]
    via via1 [expr {$cx + 1.5}] [expr {$yb + 2.4}]
    via mcon [expr {$cx + 1.5}] [expr {$yb + 2.4}]

    set gate [expr {$cx + 1.715}]
    lassign [mos n $gate [expr {$yb + 2.4}] $unit_switch $switch_length] - source
    rect locali [expr {$source - 0.085}] [expr {$yb + 2.17}] [expr {$cx + 2.27}] [expr {$yb + 2.63}]
    rect locali [expr {$cx + 2.1}] [expr {$yb + 0.1}] [expr {$cx + 2.27}] [expr {$yb + 2.6}]

    # gate to its trim track, out to the nearer side
    set side [expr {$c < 8 ? -1 : 1}]
    set key "[expr {$r + 1}],$side"
    dict incr tracks $key
    set y [expr {$yb + [lindex $track_y [expr {[dict get $tracks $key] - 1}]]}]
    rect poly [expr {$gate - 0.075}] [expr {$y + 0.1}] [expr {$gate + 0.075}] [expr {$yb + 2.2}]
    poly_contact $gate $y
    via mcon $gate $y
    set end [expr {$side < 0 ? -$channel : $array_width + $channel}]
    rect metal1 [expr {min($gate, $end)}] [expr {$y - 0.07}] [expr {max($gate, $end)}] [expr {$y + 0.07}]
    lappend ports T$kind [expr {$end - ($side < 0 ? 0 : 1.0)}] [expr {$y - 0.07}] [expr {$end + ($side < 0 ? 1.0 : 0)}] [expr {$y + 0.07}]
}

set tracks [dict create]
for {set r 0} {$r < $grid_size} {incr r} {
    for {set c 0} {$c < $grid_size} {incr c} {
        plate_cell $r $c $plate($r,$c)
    }
}
dict for {key count} $tracks {
    if {$count > [llength $track_y]} {error "band and side $key need $count trim tracks"}
}

# ------------------------------------------------------------------------------
# VSS rails and SW
# ------------------------------------------------------------------------------
# Each band has a substrate tap under its metal1 rail. The rails meet metal2
# spines on both sides, outside which the trim tracks end. The SW strips join
# on a metal4 spine in the gap between the two middle columns.

set spine_left  [expr {-1.5}]
set spine_right [expr {$array_width + 1.5}]
for {set r 0} {$r < $grid_size} {incr r} {
    set y0 [expr {$r * $pitch_y}]
    rect psd    [expr {$spine_left - 0.5}] [expr {$y0 + 0.1}] [expr {$spine_right + 0.5}] [expr {$y0 + 0.5}]
    rect psc    [expr {$spine_left - 0.4}] [expr {$y0 + 0.215}] [expr {$spine_right + 0.4}] [expr {$y0 + 0.385}]
    rect locali [expr {$spine_left - 0.5}] [expr {$y0 + 0.1}] [expr {$spine_right + 0.5}] [expr {$y0 + 0.5}]
    rect viali  [expr {$spine_left - 0.4}] [expr {$y0 + 0.215}] [expr {$spine_right + 0.4}] [expr {$y0 + 0.385}]
    rect metal1 [expr {$spine_left - 0.5}] [expr {$y0 + 0.1}] [expr {$spine_right + 0.5}] [expr {$y0 + 0.5}]
    via via1 $spine_left  [expr {$y0 + 0.3}]
    via via1 $spine_right [expr {$y0 + 0.3}]
}
foreach x [list $spine_left $spine_right] {
    rect metal2 [expr {$x - 0.4}] -1.4 [expr {$x + 0.4}] [expr {$array_height + 1.0}]
}

for {set r 1} {$r <= $core_size} {incr r} {
    set y0 [expr {$r * $pitch_y}]
    set first [expr {min($r, $grid_size - 1 - $r) == 1 ? 3 : (min($r, $grid_size - 1 - $r) == 2 ? 2 : 1)}]
    rect metal4 [expr {$first * $pitch}] [expr {$y0 + 2.3}] [expr {($grid_size - $first) * $pitch}] [expr {$y0 + 2.9}]
}
set sw_spine [expr {$grid_size / 2 * $pitch}]
set sw_y     [expr {$array_height + 0.9}]
rect metal4 [expr {$sw_spine - 0.3}] [expr {$pitch_y + 2.3}] [expr {$sw_spine + 0.3}] [expr {$sw_y + 0.3}]

# ------------------------------------------------------------------------------
# Phase and sample switches
# ------------------------------------------------------------------------------
# One row right of the array, over a tap stripe: MP2 (SW to VSS), MP1 (SW to
# VSC), MS (VSC to VHOLD) and its dummy MSD. Each net joins on local
# interconnect and leaves on its own metal1 drop.

set row_y   [expr {$array_height - 10.0}]
set top_y   [expr {$array_height + 2.0}]
set tap_y   [expr {$row_y - 2.3}]
set x0      [expr {$array_width + $channel + 3.0}]
set x1      [expr {$x0 + 4.0 * 3 + 2.0}]
rect psd    [expr {$x0 - 2.0}] [expr {$tap_y - 0.2}] $x1 [expr {$tap_y + 0.2}]
rect psc    [expr {$x0 - 1.9}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.1}] [expr {$tap_y + 0.085}]
rect locali [expr {$x0 - 2.0}] [expr {$tap_y - 0.2}] $x1 [expr {$tap_y + 0.2}]
rect viali  [expr {$x0 - 1.9}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.1}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$x0 - 2.7}] [expr {$tap_y - 0.2}] $x1 [expr {$tap_y + 0.2}]
via via1 [expr {$x0 - 2.5}] $tap_y
rect metal2 [expr {$x0 - 2.8}] -1.4 [expr {$x0 - 2.2}] $tap_y

set x $x0
foreach {name width gate} [list MP2 $phase_switch P2 MP1 $phase_switch P1 MS $sample_switch PS MSD $sample_dummy PSB] {
    dict set contact $name [mos n $x $row_y $width $switch_length]
    set y [expr {$row_y + $width / 2.0 + 0.4}]
    rect poly [expr {$x - 0.075}] [expr {$row_y + $width / 2.0}] [expr {$x + 0.075}] $y
    poly_contact $x $y
    via mcon $x $y
    via via1 $x $y
    rect metal2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $top_y
    pin $gate metal2 [expr {$x - 0.19}] [expr {$top_y - 1.0}] [expr {$x + 0.19}] $top_y
    set x [expr {$x + 4.0}]
}
lassign [dict get $contact MP2] mp2_source mp2_drain
lassign [dict get $contact MP1] mp1_drain mp1_source
lassign [dict get $contact MS]  ms_source ms_drain
lassign [dict get $contact MSD] msd_left msd_right
rect locali [expr {$mp2_source - 0.085}] $tap_y [expr {$mp2_source + 0.085}] $row_y
rect locali $mp2_drain [expr {$row_y - 0.1}] $mp1_drain [expr {$row_y + 0.1}]
rect locali $mp1_source [expr {$row_y - 0.1}] $ms_source [expr {$row_y + 0.1}]
rect locali $ms_drain [expr {$row_y - 0.1}] $msd_right [expr {$row_y + 0.1}]

proc drop {x y0 y1} {
    via mcon $x $y0
    rect metal1 [expr {$x - 0.19}] [expr {min($y0, $y1)}] [expr {$x + 0.19}] [expr {max($y0, $y1)}]
    via via1 $x $y1
}

# SW up to metal4 and over the array's top edge to the spine
set sw_node [expr {($mp2_drain + $mp1_drain) / 2.0}]
drop $sw_node $row_y [expr {$row_y - 1.0}]
foreach kind {via2 via3} {via $kind $sw_node [expr {$row_y - 1.0}]}
rect metal4 [expr {$sw_node - 0.3}] [expr {$row_y - 1.0}] [expr {$sw_node + 0.3}] [expr {$sw_y + 0.3}]
rect metal4 [expr {$sw_spine - 0.3}] [expr {$sw_y - 0.3}] [expr {$sw_node + 0.3}] [expr {$sw_y + 0.3}]

# ------------------------------------------------------------------------------
# C2 and the hold capacitor
# ------------------------------------------------------------------------------
# Each top plate strap reaches metal2 through a metal3 pad kept 1.34 um from
# any capm, and each bottom plate sheet drops to the VSS bus.

proc sheet_to_bus {x0 x1 y} {
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.5} {set x [expr {$x + 4.0}]} {
        via via2 $x $y
        rect metal2 [expr {$x - 0.25}] -1.4 [expr {$x + 0.25}] $y
    }
}

set hold_x0 [expr {$x0 - 0.5}]
lassign [plates $hold_x0 2.0 $hold_count $hold_side 1 1.5] hold_x1 hold_y1 hold_strap
sheet_to_bus $hold_x0 $hold_x1 0.8
set c2_x0 [expr {max($hold_x1 + 2.5, $x1 + 2.0)}]
lassign [plates $c2_x0 2.0 $c2_count $c2_side 2 1.5] c2_x1 c2_y1 c2_strap
sheet_to_bus $c2_x0 $c2_x1 0.8

rect metal2 [expr {$spine_left - 0.4}] -1.4 [expr {$c2_x1 - 0.5}] -0.6

proc strap_down {x y side} {
    rect metal4 [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    rect metal3 [expr {min($x, $x + $side) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $x + $side) + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
    via via2 [expr {$x + $side}] $y
}

# VSC: MP1 and MS sources to the C2 top plates
set vsc_node [expr {($mp1_source + $ms_source) / 2.0}]
set vsc_x    [expr {$x1 + 1.5}]
set vsc_y    [expr {$top_y - 1.5}]
if {$c2_y1 + 1.6 > $vsc_y} {error "C2 reaches above the VSC route"}
drop $vsc_node $row_y [expr {$row_y - 1.0}]
rect metal2 [expr {$vsc_node - 0.15}] [expr {$row_y - 1.15}] [expr {$vsc_x + 0.15}] [expr {$row_y - 0.85}]
rect metal2 [expr {$vsc_x - 0.15}] [expr {$row_y - 1.15}] [expr {$vsc_x + 0.15}] [expr {$vsc_y + 0.15}]
rect metal2 [expr {$vsc_x - 0.15}] [expr {$vsc_y - 0.15}] [expr {$c2_strap + 1.0}] [expr {$vsc_y + 0.15}]
rect metal4 [expr {$c2_strap - 0.3}] $c2_y1 [expr {$c2_strap + 0.3}] $vsc_y
strap_down $c2_strap $vsc_y 1.0
pin VSC metal2 [expr {$vsc_x - 0.15}] [expr {$vsc_y - 0.15}] [expr {$vsc_x + 0.85}] [expr {$vsc_y + 0.15}]

# VHOLD: MS drain and MSD to the hold top plates
set vhold_node [expr {($ms_drain + $msd_left) / 2.0}]
set vhold_y    [expr {$hold_y1 + 2.0}]
drop $vhold_node $row_y [expr {$row_y - 1.5}]
set vhold_x    [expr {$hold_strap - 1.0}]
rect metal2 [expr {$vhold_node - 0.15}] [expr {$row_y - 1.65}] [expr {$vhold_x + 0.15}] [expr {$row_y - 1.35}]
rect metal2 [expr {$vhold_x - 0.15}] $vhold_y [expr {$vhold_x + 0.15}] [expr {$row_y - 1.35}]
strap_down $hold_strap $vhold_y -1.0
pin VHOLD metal2 [expr {$vhold_x - 0.15}] [expr {$vhold_y + 1.0}] [expr {$vhold_x + 0.15}] [expr {$vhold_y + 2.0}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# P1B, P2B and VDD reach no device in this cell.

foreach {name x y0 x1 y1} $ports {
    pin $name metal1 $x $y0 $x1 $y1
}
set x [expr {$x0 + 4.0 * 4}]
foreach name {P1B P2B VDD} {
    pin $name metal2 [expr {$x - 0.19}] [expr {$top_y - 1.0}] [expr {$x + 0.19}] $top_y
    set x [expr {$x + 2.0}]
}
pin VSS metal2 [expr {$spine_left - 0.4}] -1.4 [expr {$spine_left + 0.4}] -0.6

finish build/layout/scbank.gds
