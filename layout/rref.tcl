# ------------------------------------------------------------------------------
# rref.tcl    interleaved poly resistor pair and C1
# ------------------------------------------------------------------------------

source layout/lib.tcl

# ------------------------------------------------------------------------------
# Sizes, as in cells/rref.sch
# ------------------------------------------------------------------------------

set high_count    61
set high_length   299.935
set xhigh_count   2
set xhigh_length  297.5
set c1_count      4
set c1_side       35.2

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set dummies       2
set pitch         1.89
set xhigh_at      {15 47}
set track_pitch   0.9
set ring_width    0.6
set ring_gap      1.2
set c1_gap        1.0

cellname rename (UNNAMED) rref
load rref

set high  [device sky130_fd_pr__res_high_po_1p41  w 1.41 l $high_length  guard 0]
set xhigh [device sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l $xhigh_length guard 0]

# Columns from left to right: dummies, the active run with the xhigh_po
# segments at their places, dummies.
set active [expr {$high_count + $xhigh_count}]
set kinds {}
for {set i 0} {$i < $dummies} {incr i} {lappend kinds dummy}
for {set i 0} {$i < $active} {incr i} {
    lappend kinds [expr {$i in $xhigh_at ? "xhigh" : "high"}]
}
for {set i 0} {$i < $dummies} {incr i} {lappend kinds dummy}
set columns [llength $kinds]

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

proc half_length {column} {
    global kinds high_length xhigh_length
    return [expr {([lindex $kinds $column] eq "xhigh" ? $xhigh_length : $high_length) / 2.0}]
}

# Head metal1 of a segment: side +1 is the top, -1 the bottom.
proc head {column side} {
    set x [column_x $column]
    set h [half_length $column]
    if {$side > 0} {
        return [list [expr {$x - 0.655}] [expr {$h - 0.055}] [expr {$x + 0.655}] [expr {$h + 2.05}]]
    }
    return [list [expr {$x - 0.655}] [expr {-$h - 2.05}] [expr {$x + 0.655}] [expr {-$h + 0.055}]]
}

# Via landing in the outer part of a head
proc head_via {column side} {
    set h [half_length $column]
    return [expr {$side * ($h + 1.6)}]
}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

for {set column 0} {$column < $columns} {incr column} {
    set kind [lindex $kinds $column]
    set cell [expr {$kind eq "xhigh" ? $xhigh : $high}]
    place $cell segment$column [column_x $column] 0
}

# ------------------------------------------------------------------------------
# Series chain
# ------------------------------------------------------------------------------
# high_po from left to right, then xhigh_po from right to left, so that the
# link at mid is short. VREF enters the first segment at the bottom.

set chain {}
set xhigh_columns {}
for {set column 0} {$column < $columns} {incr column} {
    switch [lindex $kinds $column] {
        high  {lappend chain $column}
        xhigh {set xhigh_columns [linsert $xhigh_columns 0 $column]}
    }
}
set chain [concat $chain $xhigh_columns]

set top_end    [expr {$high_length / 2.0 + 2.05}]
set bottom_end [expr {-$top_end}]
set tracks(1)  {}
set tracks(-1) {}

proc track_y {side index} {
    global top_end track_pitch
    return [expr {$side * ($top_end + 0.8 + $index * $track_pitch)}]
}

# Lowest free track on a side for the span a..b
proc take_track {side a b} {
    global tracks
    set index 0
    foreach {used low high} $tracks($side) {
        if {$a <= $high + 2.0 && $b >= $low - 2.0} {
            set index [expr {max($index, $used + 1)}]
        }
    }
    lappend tracks($side) $index $a $b
    return $index
}

proc head_stub {column side y kinds} {
    set x [column_x $column]
    set from [head_via $column $side]
    via via1 $x $from
    rect metal2 [expr {$x - 0.19}] [expr {min($from, $y) - 0.19}] [expr {$x + 0.19}] [expr {max($from, $y) + 0.19}]
    stack $x $y $kinds
}

set side 1
for {set link 0} {$link < [llength $chain] - 1} {incr link} {
    set a [lindex $chain $link]
    set b [lindex $chain [expr {$link + 1}]]
    if {abs($a - $b) == 1} {
        lassign [head [expr {min($a, $b)}] $side] x0 y0
        lassign [head [expr {max($a, $b)}] $side] - - x1 y1
        rect metal1 $x0 $y0 $x1 $y1
    } else {
        set x0 [column_x [expr {min($a, $b)}]]
        set x1 [column_x [expr {max($a, $b)}]]
        set y [track_y $side [take_track $side $x0 $x1]]
        head_stub $a $side $y via2
        head_stub $b $side $y via2
        rect metal3 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
    }
    set side [expr {-$side}]
}
set last_side $side

# ------------------------------------------------------------------------------
# Substrate ring and dummies
# ------------------------------------------------------------------------------

set track_count [expr {max([llength $tracks(1)], [llength $tracks(-1)]) / 3}]
set ring_x0 [expr {[column_x 0] - 0.705 - $ring_gap - $ring_width}]
set ring_x1 [expr {[column_x [expr {$columns - 1}]] + 0.705 + $ring_gap + $ring_width}]
set ring_y1 [expr {[track_y 1 $track_count] + $ring_gap}]
set ring_y0 [expr {-$ring_y1}]
ptap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width

foreach side {1 -1} {
    lassign [head 0 $side] - y0 - y1
    lassign [head [expr {$dummies - 1}] $side] - - x1
    rect metal1 [expr {$ring_x0 + 0.1}] $y0 $x1 $y1
    lassign [head [expr {$columns - $dummies}] $side] x0
    rect metal1 $x0 $y0 [expr {$ring_x1 - 0.1}] $y1
}

# Far end of the chain to VSS on the ring
set column [lindex $chain end]
set x [column_x $column]
set ring_y [expr {$last_side * ($ring_y1 - $ring_width / 2.0)}]
head_stub $column $last_side $ring_y via1

# ------------------------------------------------------------------------------
# C1
# ------------------------------------------------------------------------------
# Two by two plates below the ring, whose metal3 sheet reaches up over the
# ring. VREF comes down on metal4 to the top plates' strap.

set c1_columns 2
set c1_rows    [expr {($c1_count + $c1_columns - 1) / $c1_columns}]
set c1_width   [expr {$c1_columns * $c1_side + ($c1_columns - 1) * 1.2}]
set c1_height  [expr {$c1_rows * $c1_side + ($c1_rows - 1) * 1.2}]
set c1_x0      [expr {([column_x 0] + [column_x [expr {$columns - 1}]] - $c1_width) / 2.0}]
set c1_y0      [expr {$ring_y0 - 3.0 - $c1_height}]
lassign [plates $c1_x0 $c1_y0 $c1_count $c1_side $c1_columns] c1_x1 c1_y1 strap
rect metal3 [expr {$c1_x0 - 0.2}] $c1_y1 [expr {$c1_x1 + 0.2}] [expr {$ring_y0 + $ring_width}]
for {set x [expr {$c1_x0 + 1.0}]} {$x < $c1_x1 - 1.0} {set x [expr {$x + 3.0}]} {
    stack $x [expr {$ring_y0 + $ring_width / 2.0}] {via1 via2}
}

set column [lindex $chain 0]
set x [column_x $column]
set y [head_via $column -1]
stack $x $y {via1 via2 via3}
rect metal4 [expr {$x - 0.4}] [expr {$c1_y1 + 0.4}] [expr {$x + 0.4}] [expr {$y + 0.25}]
rect metal4 [expr {$x - 0.4}] [expr {$c1_y1 + 0.4}] [expr {$strap + 0.3}] [expr {$c1_y1 + 1.0}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VREF metal4 [expr {$x - 0.4}] [expr {$ring_y0 - 1.5}] [expr {$x + 0.4}] [expr {$ring_y0 - 0.5}]
pin VSS  metal1 $ring_x0 [expr {$ring_y1 - $ring_width}] [expr {$ring_x0 + 2.0}] $ring_y1

finish build/layout/rref.gds
