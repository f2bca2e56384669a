# Layout drawing helpers

# Paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %.3fum $value]
    }
    box {*}$corners
    paint $layer
}

# Horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Paint a cut with its pads, half sizes in um
proc cut {x y layer half pads} {
    foreach {padlayer halfx halfy} $pads {
        rect $padlayer [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal to another (0 is li)
proc vias {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            0 {cut $x $y mcon 0.085 {locali 0.085 0.085 metal1 0.115 0.145}}
            1 {cut $x $y via1 0.13 {metal1 0.13 0.16 metal2 0.16 0.13}}
            2 {cut $x $y via2 0.14 {metal2 0.185 0.14 metal3 0.165 0.165}}
            3 {cut $x $y via3 0.16 {metal3 0.19 0.16 metal4 0.165 0.165}}
        }
    }
}

# Make a kit device and place it centred at x y, mirrored left to right when flip is 1
proc device {name type x y flip parameters} {
    global top device_cells
    set key [list $type {*}$parameters]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$parameters guard 0]
    }
    load $top

    # The generator moves a device by half a pad row when one row of gate pads is left out,
    # so shift it back to keep its diffusion centred on y
    set shift [expr {[string match p* $type] ? 0.18 : 0.155}]
    if {[dict exists $parameters topc] && ![dict get $parameters topc]} {
        set y [expr {$y - $shift}]
    }
    if {[dict exists $parameters botc] && ![dict get $parameters botc]} {
        set y [expr {$y + $shift}]
    }
    getcell $device_cells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    if {$flip} {sideways}
}

# Substrate or well tap strip with its li and metal1 rail, centred on y
proc tap {kind x1 x2 y} {
    if {$kind eq "psub"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    hwire $diffusion $x1 $x2 $y 0.5
    hwire $contact [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.17
    hwire locali [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y 0.17
    hwire mcon [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.17
    hwire metal1 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y 0.35
}

# Port label on metal at a point
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# New top cell, drawn on the internal grid
proc begin_cell {name} {
    global top
    set top $name
    cellname create $name
    load $name
    snap internal
}

# GDS of the top cell to the path given last on the command line
proc write_cell {} {
    global argv
    select top cell
    gds write [lindex $argv end]
    quit -noprompt
}
