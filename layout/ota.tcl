# ------------------------------------------------------------------------------
# ota.tcl    folded-cascode loop amplifier with preset, lock amplifier and C_out
# ------------------------------------------------------------------------------

source layout/lib.tcl

# ------------------------------------------------------------------------------
# Sizes, as in cells/ota.sch
# ------------------------------------------------------------------------------
# Each entry: W, L and the fingers it is drawn in. Wide devices are split into
# parallel fingers that share their diffusion. The kit's models are binned by
# W (edges at 1, 3, 5 and 7 um), so a finger stays in the bin of the whole
# device: 16 fingers of MP2 at W = 5.9 moved the preset buffer's leakage into
# OUT enough to shift the offset by 0.5 mV. The fold mirror's ABBA fingers
# are the exception, and moved it by 0.005 mV.

array set size {
    MI    {14    20   2}
    MF    {9     10   2}
    MC12  {4     4    1}
    MC34  {10    2    1}
    MM    {2     12   1}
    MT    {2     8    1}
    MB1   {20    4    2}
    MB2   {10    4    1}
    MB3   {2     8    1}
    MB4   {2     8    1}
    MB5   {0.42  10.5 1}
    MB6   {2     4    1}
    MB7   {0.42  20   1}
    MS    {0.42  4    1}
    MR    {2     8    1}
    MP2   {8     1    1}
    MPBD  {8     1    1}
    MPBO  {0.42  1    1}
    MNB   {2     2    1}
    MNBS  {0.42  1    1}
    MP34  {16    2    2}
    MP56  {2     4    1}
    MP78  {0.42  1    1}
    INV   {0.42  1    1}
    MEN   {0.42  1    1}
    MEP   {0.42  1    1}
    MHT   {2     1    1}
    MHAB  {2     2    1}
    MHM   {2     4    1}
    MLKN  {2     8    1}
    MLKE  {0.42  1    1}
    MLKD  {4     2    1}
    MLKO  {0.42  1    1}
    MLKT  {1.5   2    1}
    MLKAB {4     4    1}
    MLKM  {2     4    1}
}
set bias_units    7
set cascode_units 2
set tail_units    4
set c_out_count   3
set c_out_side    41

cellname rename (UNNAMED) ota
load ota

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Rows from the bottom. Each group is a run of fingers sharing diffusion:
# device, kind, contact nets, gate nets. The nets of a row leave to the routing
# channel above (up) or below (down); a row's exceptions name their channel.
# The input pair and the fold mirrors are ABBA with dummies of L = 1 at both
# ends.

proc repeat {count args} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {lappend result {*}$args}
    return $result
}

proc chain {device kind contacts gates} {
    return [list $device $kind $contacts $gates]
}

proc spacer {width} {
    return [list spacer $width]
}

proc dummy {kind width} {
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    return [list [list dummy $width] $kind [list $rail $rail] [list $rail]]
}

set rows {}
lappend rows n2 n up {} [list \
    [chain MB1 n {IB VSS IB} {IB IB}] \
    [chain MB2 n {bp VSS} {IB}] \
    [chain MB6 n {cp VSS} {IB}] \
    [chain MS  n {IB VSS} {run_b}] \
    [chain MR  n {IBVCO VSS} {IBVCO}] \
    [chain MP56 n {buf_left VSS} {buf_left}] \
    [chain MP56 n {OUT VSS} {buf_left}] \
    [chain MB5 n {cn VSS} {cn}] \
    [chain MS  n {OUT VSS} {run_b}] \
    [chain MP78 n {buf_tail VSS} {early_b}] \
    [chain MP78 n {buf_left VSS} {early_b}] \
    [chain INV n {run_b VSS} {RUN}] \
    [chain INV n {pre_b VSS} {PRE}] \
    [spacer 1.0] \
    [chain MNB n {bsw VSS bsw VSS bsw} {IBVCO IBVCO IBVCO IBVCO}] \
    [spacer 1.0] \
    [chain MNBS n {bsw bt} {early}] \
    [chain MEN n {VSS early VSS} {pre_b LOCK}] \
    [chain INV n {early_b VSS} {early}] \
    [chain MHM n {hold_left VSS INP} {hold_left hold_left}] \
    [chain MLKM n {lock_left VSS OUT} {lock_left lock_left}] \
    [chain MLKN n {lock_sink VSS} {IBVCO}] \
    [chain MLKE n {lock_bias lock_sink} {LOCK}] \
    [chain INV n {hold_left VSS lock_left} {early_b pre_b}]]
lappend rows n1 n up {} [list \
    [dummy n [expr {[lindex $size(MF) 0] / 2}]] \
    [chain MF n {fold1 VSS fold2 VSS fold1} {IB IB IB IB}] \
    [dummy n [expr {[lindex $size(MF) 0] / 2}]] \
    [chain MC12 n {fold1 mirror} {cn}] \
    [chain MC12 n {OUT fold2} {cn}]]
lappend rows p1 p up {fold1 down fold2 down} [list \
    [dummy p [expr {[lindex $size(MI) 0] / 2}]] \
    [chain MI p {fold1 tail fold2 tail fold1} {INP INN INN INP}] \
    [dummy p [expr {[lindex $size(MI) 0] / 2}]]]
lappend rows p2 p down {} [list \
    [chain MT p [concat tail [repeat [expr {$tail_units / 2}] VDD tail]] [repeat $tail_units bp]] \
    [dummy p [lindex $size(MM) 0]] \
    [chain MM p {top1 VDD} {mirror}] \
    [chain MM p {VDD top2} {mirror}] \
    [dummy p [lindex $size(MM) 0]] \
    [chain MC34 p {mirror top1} {cp}] \
    [chain MC34 p {OUT top2} {cp}] \
    [chain MB7 p {cp VDD} {cp}] \
    [chain MP2 p {buf_tail VDD} {bt}] \
    [spacer 1.0] \
    [chain MPBD p {VDD bt} {bt}] \
    [spacer 1.0] \
    [chain MP34 p {buf_left buf_tail buf_left} {IBVCO IBVCO}] \
    [chain MP34 p {OUT buf_tail OUT} {OUT OUT}]]
lappend rows p3 p up {} [list \
    [chain MB3 p [concat bp [repeat [expr {$bias_units / 2}] VDD bp] [repeat [expr {$cascode_units / 2}] VDD cn] VDD] \
        [repeat [expr {$bias_units + $cascode_units}] bp]] \
    [chain MS  p {bp VDD} {RUN}] \
    [chain INV p {run_b VDD} {RUN}] \
    [chain INV p {pre_b VDD} {PRE}] \
    [spacer 1.0] \
    [chain MPBO p {bt VDD} {early}] \
    [chain MEP p {VDD early_x early} {pre_b LOCK}] \
    [chain INV p {early_b VDD} {early}] \
    [chain MHT p {hold_tail VDD} {bt}] \
    [chain MHAB p {hold_left hold_tail INP} {INN INP}] \
    [chain MLKD p {lock_bias VDD} {lock_bias}] \
    [chain MLKO p {lock_bias VDD} {LOCK}] \
    [chain MLKT p {lock_tail VDD} {lock_bias}] \
    [chain MLKAB p {lock_left lock_tail OUT} {INP INN}]]

# Channels between rows, from the bottom: a channel takes the nets of the row
# below that go up and of the row above that go down.
set channel_below {n2 - n1 b p1 c1 p2 c2 p3 -}
set channel_above {n2 b n1 c1 p1 c2 p2 - p3 c3}
set ports {INP INN OUT IB RUN PRE LOCK IBVCO VDD VSS}

proc finger_size {device} {
    global size
    if {[lindex $device 0] eq "dummy"} {return [list [lindex $device 1] 1.0]}
    lassign $size($device) width length fingers
    return [list [expr {$width / double($fingers)}] $length]
}

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# First pass: place every group, and list each contact and gate with its net,
# channel and side, so that the channels can be sized.

set gap      1.2
set terminals {}
set groups {}
foreach {row kind direction exceptions row_groups} $rows {
    set x 0.0
    set height 0.0
    foreach group $row_groups {
        lassign $group device - contacts gates
        if {$device eq "spacer"} {
            set x [expr {$x + [lindex $group 1]}]
            continue
        }
        if {[llength $contacts] != [llength $gates] + 1} {error "$device: [llength $gates] gates need one more contact"}
        lassign [finger_size $device] width length
        set height [expr {max($height, $width)}]
        set pitch [expr {$length + 0.28}]
        for {set j 0} {$j < [llength $contacts]} {incr j} {
            set net [lindex $contacts $j]
            set side [expr {[dict exists $exceptions $net] ? [dict get $exceptions $net] : $direction}]
            lappend terminals [list $row contact [expr {$x + 0.145 + $j * $pitch}] $width $net $side]
        }
        for {set i 0} {$i < [llength $gates]} {incr i} {
            lappend terminals [list $row gate [expr {$x + 0.285 + $length / 2.0 + $i * $pitch}] $width [lindex $gates $i] $direction]
        }
        lappend groups [list $row $x $group]
        set x [expr {$x + [llength $gates] * $pitch + 0.29 + $gap}]
    }
    dict set row_height $row $height
    dict set row_width $row [expr {$x - $gap}]
}

proc channel_of {row side} {
    global channel_below channel_above
    return [dict get [expr {$side eq "up" ? $channel_above : $channel_below}] $row]
}

# Tracks: one per net in each channel. Nets that come only from the row below
# take the lowest tracks and nets only from the row above the highest, so that
# stubs from the two sides rarely pass each other.
set reach [dict create]
set channels_of [dict create]
foreach terminal $terminals {
    lassign $terminal row - - - net side
    set channel [channel_of $row $side]
    if {$channel eq "-"} {error "row $row has no channel $side"}
    dict set reach $channel $net $side 1
    if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
        dict lappend channels_of $net $channel
    }
}
set tracks [dict create]
dict for {channel nets} $reach {
    set order {}
    dict for {net sides} $nets {
        lappend order [list [expr {[dict exists $sides down] - [dict exists $sides up]}] $net]
    }
    dict set tracks $channel [lmap item [lsort -integer -index 0 $order] {lindex $item 1}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Each row is its diffusion band with the gate contacts 0.4 um beyond it and a
# tap stripe on the side away from its channel (p1: above).

set track_pitch 0.56
set y 0.0
set tap_side [dict create n2 down n1 down p1 up p2 up p3 down]
foreach {row kind direction exceptions row_groups} $rows {
    set half [expr {[dict get $row_height $row] / 2.0}]
    set below [expr {$half + ([dict get $tap_side $row] eq "down" ? 1.7 : 0.9)}]
    set above [expr {$half + ([dict get $tap_side $row] eq "up" ? 1.7 : 0.9)}]
    set channel [dict get $channel_below $row]
    if {$channel ne "-"} {
        dict set channel_y $channel [expr {$y + 0.5}]
        set y [expr {$y + [llength [dict get $tracks $channel]] * $track_pitch + 0.6}]
    } elseif {$y > 0} {
        set y [expr {$y + 0.6}]
    }
    dict set row_y $row [expr {$y + $below}]
    set y [expr {$y + $below + $above}]
}
set channel [dict get $channel_above $row]
if {$channel ne "-"} {
    dict set channel_y $channel [expr {$y + 0.5}]
    set y [expr {$y + [llength [dict get $tracks $channel]] * $track_pitch + 0.6}]
}
set block_top $y

proc track_y {channel net} {
    global channel_y tracks track_pitch
    return [expr {[dict get $channel_y $channel] + [lsearch [dict get $tracks $channel] $net] * $track_pitch}]
}

# Stubs from the two sides of a channel must not meet at one x
proc stub_span {terminal} {
    global row_y track_pitch
    lassign $terminal row type x width net side
    set y [track_y [channel_of $row $side] $net]
    set edge [expr {[dict get $row_y $row] + ($side eq "up" ? 1 : -1) * $width / 2.0}]
    return [list [expr {min($y, $edge) - 0.2}] [expr {max($y, $edge) + 0.2}]]
}
foreach a $terminals {
    foreach b $terminals {
        lassign $a row_a - x_a - net_a side_a
        lassign $b row_b - x_b - net_b side_b
        if {$side_a ne "up" || $side_b ne "down" || $net_a eq $net_b || abs($x_a - $x_b) > 0.75} continue
        if {[channel_of $row_a $side_a] ne [channel_of $row_b $side_b]} continue
        lassign [stub_span $a] a0 a1
        lassign [stub_span $b] b0 b1
        if {$a1 > $b0 && $b1 > $a0} {error "stubs of $net_a ($row_a) and $net_b ($row_b) meet at x = $x_a"}
    }
}

set block_right 0.0
dict for {row width} $row_width {set block_right [expr {max($block_right, $width)}]}
set riser_nets {}
dict for {net channels} $channels_of {
    if {[llength $channels] > 1 || $net in $ports} {lappend riser_nets $net}
}
foreach net $ports {if {$net ni $riser_nets} {lappend riser_nets $net}}
set riser_x [dict create]
set x [expr {$block_right + 2.5}]
foreach net $riser_nets {
    dict set riser_x $net $x
    set x [expr {$x + 0.9}]
}
set risers_right $x

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

foreach entry $groups {
    lassign $entry row x group
    lassign $group device kind contacts gates
    lassign [finger_size $device] width length
    set yc [dict get $row_y $row]
    set pitch [expr {$length + 0.28}]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        mos $kind [expr {$x + 0.285 + $length / 2.0 + $i * $pitch}] $yc $width $length
    }
    for {set j 0} {$j < [llength $contacts]} {incr j} {
        set cx [expr {$x + 0.145 + $j * $pitch}]
        rect viali  [expr {$cx - 0.085}] [expr {$yc - $width / 2.0 + 0.06}] [expr {$cx + 0.085}] [expr {$yc + $width / 2.0 - 0.06}]
        rect metal1 [expr {$cx - 0.145}] [expr {$yc - $width / 2.0 + 0.03}] [expr {$cx + 0.145}] [expr {$yc + $width / 2.0 - 0.03}]
    }
}

# Terminals to their tracks
foreach terminal $terminals {
    lassign $terminal row type x width net side
    set yc [dict get $row_y $row]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set y_track [track_y [channel_of $row $side] $net]
    if {$type eq "gate"} {
        set y [expr {$yc + $sign * ($width / 2.0 + 0.4)}]
        rect poly [expr {$x - 0.135}] [expr {min($y, $yc)}] [expr {$x + 0.135}] [expr {max($y, $yc)}]
        poly_contact $x $y
        via mcon $x $y
        set half 0.145
    } else {
        set y [expr {$yc + $sign * ($width / 2.0 - 0.03)}]
        set half 0.145
    }
    rect metal1 [expr {$x - $half}] [expr {min($y, $y_track)}] [expr {$x + $half}] [expr {max($y, $y_track)}]
    via via1 $x $y_track
    dict lappend track_span "$row,$side,$net" $x
}

# Tracks, and the nets that leave their channel by a riser
dict for {channel nets} $tracks {
    foreach net $nets {
        set y [track_y $channel $net]
        set xs {}
        dict for {key positions} $track_span {
            lassign [split $key ,] row side name
            if {$name eq $net && [channel_of $row $side] eq $channel} {lappend xs {*}$positions}
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $riser_x $net]} {
            set x1 [dict get $riser_x $net]
            via via2 $x1 $y
        }
        rect metal2 [expr {$x0 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 0.1}] [expr {$y + 0.1}]
        dict lappend riser_span $net $y
    }
}

# ------------------------------------------------------------------------------
# Taps, wells and supplies
# ------------------------------------------------------------------------------

foreach {row kind direction exceptions row_groups} $rows {
    set yc [dict get $row_y $row]
    set half [expr {[dict get $row_height $row] / 2.0}]
    set sign [expr {[dict get $tap_side $row] eq "up" ? 1 : -1}]
    set y [expr {$yc + $sign * ($half + 1.25)}]
    set x1 [expr {[dict get $row_width $row] + 1.0}]
    lassign [expr {$kind eq "n" ? {psd psc VSS} : {nsd nsc VDD}}] diffusion contact rail
    rect $diffusion -0.5 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact -0.4 [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect locali -0.5 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    via mcon [expr {$x1 + 0.3}] $y
    rect locali $x1 [expr {$y - 0.145}] [expr {$x1 + 0.3}] [expr {$y + 0.145}]
    via via1 [expr {$x1 + 0.3}] $y
    set x2 [dict get $riser_x $rail]
    rect metal2 [expr {$x1 + 0.3}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via via2 $x2 $y
    dict lappend riser_span $rail $y
}

set well_y0 [expr {[dict get $row_y p1] - [dict get $row_height p1] / 2.0 - 1.0}]
set well_y1 [expr {[dict get $row_y p3] + [dict get $row_height p3] / 2.0 + 1.9}]
set well_x1 0.0
foreach row {p1 p2 p3} {set well_x1 [expr {max($well_x1, [dict get $row_width $row] + 1.6)}]}
rect nwell -1.0 $well_y0 $well_x1 $well_y1

# ------------------------------------------------------------------------------
# C_out
# ------------------------------------------------------------------------------
# A row of plates below the transistors. The VSS riser joins their metal3
# sheet; OUT drops from its riser to metal4 clear of the capm.

set c_out_y1 -6.0
set c_out_height $c_out_side
set c_out_y0 [expr {$c_out_y1 - $c_out_height}]
lassign [plates 0.0 $c_out_y0 $c_out_count $c_out_side $c_out_count] c_out_x1 - strap
set vss_x [dict get $riser_x VSS]
rect metal3 [expr {$vss_x - 0.15}] [expr {$c_out_y1}] [expr {$vss_x + 0.15}] 0.0
if {$vss_x > $c_out_x1} {
    rect metal3 $c_out_x1 [expr {$c_out_y1 - 0.5}] [expr {$vss_x + 0.15}] $c_out_y1
}
dict lappend riser_span VSS $c_out_y1
set out_x [dict get $riser_x OUT]
set out_y [expr {$c_out_y1 + 2.0}]
via via3 $out_x $out_y
rect metal4 [expr {$strap - 0.3}] [expr {$c_out_y1 + 0.4}] [expr {$out_x + 0.25}] [expr {$c_out_y1 + 1.0}]
rect metal4 [expr {$out_x - 0.25}] [expr {$c_out_y1 + 0.4}] [expr {$out_x + 0.25}] [expr {$out_y + 0.25}]
dict lappend riser_span OUT $out_y

# ------------------------------------------------------------------------------
# Risers and ports
# ------------------------------------------------------------------------------

set top [expr {$block_top + 1.0}]
dict for {net ys} $riser_span {
    if {![dict exists $riser_x $net]} continue
    set x [dict get $riser_x $net]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$ys]}]
    rect metal3 [expr {$x - 0.15}] [expr {$y0 - 0.25}] [expr {$x + 0.15}] [expr {$y1 + 0.25}]
}
foreach net $ports {
    set x [dict get $riser_x $net]
    pin $net metal3 [expr {$x - 0.15}] [expr {$top - 0.75}] [expr {$x + 0.15}] [expr {$top + 0.25}]
}

finish build/layout/ota.gds
