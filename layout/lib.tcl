# ------------------------------------------------------------------------------
# lib.tcl    painting helpers shared by the cell scripts
# ------------------------------------------------------------------------------
# Coordinates are in um. Magic works here on its internal grid of 5 nm.

snap internal
catch {random seed 1}

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc erase_rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    erase $layer
}

# Ports
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Vias
# A contact square of the layer's least width, centred on (x, y), with its
# metal pads. Each entry: contact, half size, lower pad, upper pad, pad half size.
array set VIA {
    mcon  {viali 0.115 locali metal1 0.145}
    via1  {via1  0.16  metal1 metal2 0.19}
    via2  {via2  0.2   metal2 metal3 0.25}
    via3  {via3  0.2   metal3 metal4 0.25}
    via4  {via4  0.6   metal4 metal5 0.75}
}

proc via {kind x y} {
    global VIA
    lassign $VIA($kind) contact half lower upper pad
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y kinds} {
    foreach kind $kinds {
        via $kind $x $y
    }
}

# MIM plate
# The capm rectangle has its lower left corner at (x, y) and the bottom plate
# (metal3) surrounds it by 0.2. The top plate is contacted only in the square
# of side 0.8 whose lower left corner is (cx, cy): Magic counts metal4 over
# metal3 as wiring capacitance even where the capm lies between them, so a
# metal4 sheet over the whole plate would add some 0.2 fF/um2 that is not
# there. Returns the contact's centre.
proc mim {x y width length cx cy} {
    set x1 [expr {$x + $width}]
    set y1 [expr {$y + $length}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect mimcap $x $y $x1 $y1
    rect mimcapcontact $cx $cy [expr {$cx + 0.8}] [expr {$cy + 0.8}]
    rect metal4 [expr {$cx - 0.005}] [expr {$cy - 0.005}] [expr {$cx + 0.805}] [expr {$cy + 0.805}]
    return [list [expr {$cx + 0.4}] [expr {$cy + 0.4}]]
}

# Capacitor of square plates
# The plates share one metal3 sheet, which reaches `tab` below them for vias
# to metal2. Top plates are contacted next to the gap between columns 0 and 1
# (2 and 3, and so on) and join on a metal4 strap in that gap; a last odd
# column has its strap on its right. The straps leave the block at the top and
# meet on a metal4 bar there. Returns the block's upper right corner and the
# first strap's centre line.
proc plates {x0 y0 count side columns {tab 0}} {
    set rows [expr {($count + $columns - 1) / $columns}]
    set straps {}
    for {set plate 0} {$plate < $count} {incr plate} {
        set column [expr {$plate % $columns}]
        set x [expr {$x0 + $column * ($side + 1.2)}]
        set y [expr {$y0 + ($plate / $columns) * ($side + 1.2)}]
        set cy [expr {$y + $side / 2.0 - 0.4}]
        if {$column % 2 == 0} {
            set strap [expr {$x + $side + 0.6}]
            set cx [expr {$x + $side - 1.0}]
            mim $x $y $side $side $cx $cy
            rect metal4 $cx $cy [expr {$strap + 0.3}] [expr {$cy + 0.8}]
        } else {
            set strap [expr {$x - 0.6}]
            set cx [expr {$x + 0.2}]
            mim $x $y $side $side $cx $cy
            rect metal4 [expr {$strap - 0.3}] $cy [expr {$cx + 0.8}] [expr {$cy + 0.8}]
        }
        if {$strap ni $straps} {lappend straps $strap}
    }
    set x1 [expr {$x0 + $columns * $side + ($columns - 1) * 1.2}]
    set y1 [expr {$y0 + $rows * $side + ($rows - 1) * 1.2}]
    rect metal3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2 - $tab}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    foreach strap $straps {
        rect metal4 [expr {$strap - 0.3}] [expr {$y0 + $side / 2.0 - 0.4}] [expr {$strap + 0.3}] [expr {$y1 + 1.0}]
    }
    rect metal4 [expr {[lindex $straps 0] - 0.3}] [expr {$y1 + 0.4}] [expr {[lindex $straps end] + 0.3}] [expr {$y1 + 1.0}]
    return [list $x1 $y1 [lindex $straps 0]]
}

# MOS
# A device with its gate vertical and centred on (x, y), a contact on the
# left and one on the right, each covered by local interconnect.
# Returns the x of the left and right contacts.
proc mos {kind x y width length} {
    if {$kind eq "n"} {
        lassign {ndiff ndc} diffusion contact
    } else {
        lassign {pdiff pdc} diffusion contact
    }
    set half  [expr {$length / 2.0}]
    set edge  [expr {$half + 0.285}]
    set y0    [expr {$y - $width / 2.0}]
    set y1    [expr {$y + $width / 2.0}]
    rect $diffusion [expr {$x - $edge}] $y0 [expr {$x + $edge}] $y1
    rect poly [expr {$x - $half}] [expr {$y0 - 0.13}] [expr {$x + $half}] [expr {$y1 + 0.13}]
    set left  [expr {$x - $half - 0.14}]
    set right [expr {$x + $half + 0.14}]
    foreach center [list $left $right] {
        rect $contact [expr {$center - 0.085}] [expr {$y0 + 0.06}] [expr {$center + 0.085}] [expr {$y1 - 0.06}]
        rect locali   [expr {$center - 0.085}] [expr {$y0 + 0.06 - 0.08}] [expr {$center + 0.085}] [expr {$y1 - 0.06 + 0.08}]
    }
    return [list $left $right]
}

# Poly contact centred on (x, y), with its poly and local interconnect pads
proc poly_contact {x y} {
    rect poly   [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect pc     [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Substrate ring
# psd with a contact strip, local interconnect and metal1, all `width` wide,
# whose outer edge is the rectangle given.
proc ptap_ring {x0 y0 x1 y1 {width 0.6}} {
    set inset [expr {($width - 0.17) / 2.0}]
    foreach {layer grow} [list psd 0 locali 0 metal1 0] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
        rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    }
    set a [expr {$x0 + $inset}]
    set b [expr {$y0 + $inset}]
    set c [expr {$x1 - $inset}]
    set d [expr {$y1 - $inset}]
    foreach contact {psc viali} {
        rect $contact $a $b $c [expr {$b + 0.17}]
        rect $contact $a [expr {$d - 0.17}] $c $d
        rect $contact $a $b [expr {$a + 0.17}] $d
        rect $contact [expr {$c - 0.17}] $b $c $d
    }
}

# Kit device cell
# Generates one device with the kit's generator and returns its cell name,
# so that further copies can be placed with `place`.
proc device {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator __proto {*}$args
    set cell [instance list celldef __proto]
    select cell __proto
    delete
    select clear
    return $cell
}

# Places a copy of a cell with its bounding box centred on (x, y).
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] a b c d
    select clear
    set dx [expr {[grid $x] - ($a + $c) / 2}]
    set dy [expr {[grid $y] - ($b + $d) / 2}]
    select cell $name
    move e $dx
    move n $dy
    select clear
}

# Finish
proc finish {path} {
    select top cell
    gds write $path
    quit -noprompt
}
