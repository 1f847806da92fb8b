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
    via4  {via4  0.6   metal4 metal5 0.65}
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
# The capm rectangle has its lower left corner at (x, y). The bottom plate
# (metal3) surrounds it by 0.2 and reaches `tab` further to the right, where
# vias to the plate can land clear of the capm.
proc mim {x y width length {tab 0}} {
    set x1 [expr {$x + $width}]
    set y1 [expr {$y + $length}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2 + $tab}] [expr {$y1 + 0.2}]
    rect mimcap $x $y $x1 $y1
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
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
