# Divide-by-two layout
source [file join [file dirname [info script]] draw.tcl]
begin_cell div2

# Rows and buses, y in um
set clock_y 0.0
set rail_y 1.9
set pair_y 4.0
set load_y 10.0
set supply_y 11.85
set bus(mp) 6.3
set bus(outp) 6.95
set bus(mn) 7.6
set bus(outn) 8.25
set line(inp) -2.2
set line(inn) -2.8
set edge_y -3.6

# One latch, drawn for the right half (side 1) and mirrored for the left (side -1)
proc latch {side names outP outN inP inN} {
    global pair_y load_y supply_y bus
    lassign $names load_p load_n track_p track_n hold_p hold_n

    # track pair at 6 um, hold pair at 2 um, sources joined between them
    foreach {left right centre width left_drain left_gate right_drain right_gate} [list \
            $track_p $track_n 6.0 3 $outN $inN $outP $inP \
            $hold_p $hold_n 2.0 1.5 $outN $outP $outP $outN] {
        device $left nfet_01v8 [expr {$side * ($centre - 0.82)}] $pair_y 0 [list w $width l 0.15 nf 1 botc 0]
        device $right nfet_01v8 [expr {$side * ($centre + 0.82)}] $pair_y 0 [list w $width l 0.15 nf 1 botc 0]
        set source_y [expr {$pair_y - 0.4}]
        vias [expr {$side * ($centre - 0.6)}] $source_y 1 2
        vias [expr {$side * ($centre + 0.6)}] $source_y 1 2
        hwire metal2 [expr {$side * ($centre - 0.76)}] [expr {$side * ($centre + 0.76)}] $source_y 0.26

        # drains up to their buses on metal3
        foreach {offset net} [list -1.04 $left_drain 1.04 $right_drain] {
            set x [expr {$side * ($centre + $offset)}]
            vias $x [expr {$pair_y + 0.4}] 1 3
            vwire metal3 $x [expr {$pair_y + 0.4}] $bus($net) 0.33
            vias $x $bus($net) 2 3
        }

        # gates from their top pads on metal1
        foreach {offset net} [list -0.82 $left_gate 0.82 $right_gate] {
            set x [expr {$side * ($centre + $offset)}]
            vwire metal1 $x [expr {$pair_y + $width / 2.0 + 0.16}] $bus($net) 0.23
            vias $x $bus($net) 1 2
        }
    }

    # loads above the pairs, sources to the supply rail, drains down to their buses
    foreach {name centre net} [list $load_n 2.0 $outN $load_p 6.0 $outP] {
        device $name pfet_01v8 [expr {$side * $centre}] $load_y [expr {$side < 0}] {w 2 l 0.15 nf 2}
        set source_y [expr {$load_y + 0.4}]
        vias [expr {$side * ($centre - 0.48)}] $source_y 1 2
        vias [expr {$side * ($centre + 0.48)}] $source_y 1 2
        hwire metal2 [expr {$side * ($centre - 0.64)}] [expr {$side * ($centre + 0.64)}] $source_y 0.26
        vwire metal1 [expr {$side * ($centre - 0.48)}] [expr {$load_y + 0.9}] $supply_y 0.23

        set x [expr {$side * $centre}]
        vias $x [expr {$load_y - 0.4}] 1 3
        vwire metal3 $x [expr {$load_y - 0.4}] $bus($net) 0.33
        vias $x $bus($net) 2 3

        # top gate pad joined to the bottom one, which sits on the bias line
        hwire metal1 [expr {$side * ($centre + 0.095)}] [expr {$side * ($centre + 0.995)}] [expr {$load_y + 1.32}] 0.23
        vwire metal1 [expr {$side * ($centre + 0.88)}] [expr {$load_y - 1.435}] [expr {$load_y + 1.435}] 0.23
    }
}

# Draw both latches
latch -1 {MMLP MMLN MMTP MMTN MMHP MMHN} mp mn outp outn
latch 1 {MSLP MSLN MSTP MSTN MSHP MSHN} outp outn mn mp

# Clock pairs, the four drawn alike
foreach {name x gate} {MMCT -6.0 inp MMCH -2.0 inn MSCH 2.0 inp MSCT 6.0 inn} {
    device $name nfet_01v8_lvt $x $clock_y 0 {w 2 l 0.15 nf 5}

    # sources on even columns, drains on odd ones
    foreach column {0 1 2 3 4 5} {
        vias [expr {$x + ($column - 2.5) * 0.48}] [expr {$clock_y + ($column % 2 ? 0.4 : -0.4)}] 1 2
    }
    hwire metal2 [expr {$x - 1.36}] [expr {$x + 0.88}] [expr {$clock_y - 0.4}] 0.26
    hwire metal2 [expr {$x - 0.88}] [expr {$x + 1.36}] [expr {$clock_y + 0.4}] 0.26

    # sources up to the ground rail, drains up to the pair above
    vias [expr {$x - 1.2}] [expr {$clock_y - 0.4}] 2 3
    vwire metal3 [expr {$x - 1.2}] [expr {$clock_y - 0.4}] $rail_y 0.33
    vias [expr {$x - 1.2}] $rail_y 1 3
    vias [expr {$x + 0.24}] [expr {$clock_y + 0.4}] 2 3
    vwire metal3 [expr {$x + 0.24}] [expr {$clock_y + 0.4}] [expr {$pair_y - 0.4}] 0.33
    vias [expr {$x + 0.24}] [expr {$pair_y - 0.4}] 2 3

    # gate pads, bottom on even fingers and top on odd ones, joined on the right
    hwire metal1 [expr {$x - 1.105}] [expr {$x + 1.715}] [expr {$clock_y - 1.275}] 0.23
    hwire metal1 [expr {$x - 0.625}] [expr {$x + 1.715}] [expr {$clock_y + 1.275}] 0.23
    vwire metal1 [expr {$x + 1.6}] [expr {$clock_y - 1.39}] [expr {$clock_y + 1.39}] 0.26

    # gate down to its input line
    vias [expr {$x + 1.6}] [expr {$clock_y - 0.95}] 1 3
    vwire metal3 [expr {$x + 1.6}] [expr {$clock_y - 0.95}] $line($gate) 0.33
    vias [expr {$x + 1.6}] $line($gate) 2 3
}

# Input lines, fed from the bottom edge at the same offset from each
hwire metal2 -4.585 3.785 $line(inp) 0.28
hwire metal2 -0.585 7.785 $line(inn) 0.28
foreach {net x} {inp -2.0 inn 2.0} {
    vwire metal3 $x $edge_y $line($net) 0.33
    vias $x $line($net) 2 3
}

# Buses, bias line and rails
foreach net {mp mn outp outn} {
    hwire metal2 -7.4 7.4 $bus($net) 0.28
}
hwire metal1 -7.1 7.1 [expr {$load_y - 1.32}] 0.23
tap psub -7.9 7.9 $rail_y
tap nwell -7.4 7.4 $supply_y
rect nwell -7.6 [expr {$load_y - 1.6}] 7.6 [expr {$supply_y + 0.45}]

# Ports
pin inp metal3 -2.0 [expr {$edge_y + 0.1}]
pin inn metal3 2.0 [expr {$edge_y + 0.1}]
pin outp metal2 7.3 $bus(outp)
pin outn metal2 7.3 $bus(outn)
pin bias metal1 7.0 [expr {$load_y - 1.32}]
pin vdd metal1 7.25 $supply_y
pin vss metal1 7.75 $rail_y

# Write the GDS
write_cell
