# Divide-by-two load bias layout
source [file join [file dirname [info script]] draw.tcl]
begin_cell div2_bias

# Rows, y in um
set mirror_y 0.0
set rail_y -1.9
set load_y 3.6
set supply_y 5.2

# Mirror, its enable switch beside it, gate pads on top only where the fingers allow
device MIN nfet_01v8 -3.2 $mirror_y 0 {w 2 l 0.5 nf 2 botc 0}
device MOUT nfet_01v8 0.0 $mirror_y 0 {w 2 l 0.5 nf 4 botc 0}
device MEN nfet_01v8 3.4 $mirror_y 0 {w 2 l 0.15 nf 2}

# Mirror sources down to the ground rail
foreach x {-3.99 -2.41 -1.58 0.0 1.58} {
    vwire metal1 $x [expr {$mirror_y - 0.9}] $rail_y 0.23
}

# Mirror gates and the input diode's drain
hwire metal1 -3.825 1.415 [expr {$mirror_y + 1.32}] 0.32
vias -3.2 [expr {$mirror_y + 0.4}] 1 2
vwire metal2 -3.2 [expr {$mirror_y + 0.4}] [expr {$mirror_y + 1.32}] 0.26
vias -3.2 [expr {$mirror_y + 1.32}] 1 2

# Mirror drains to the switch's sources
foreach x {-0.79 0.79 2.92 3.88} {
    vias $x [expr {$mirror_y + 0.4}] 1 2
}
hwire metal2 -0.95 4.04 [expr {$mirror_y + 0.4}] 0.26

# Switch gate pads joined on the right, and its drain up to the loads
hwire metal1 3.055 4.395 [expr {$mirror_y - 1.275}] 0.23
hwire metal1 3.495 4.395 [expr {$mirror_y + 1.275}] 0.23
vias 3.4 [expr {$mirror_y - 0.4}] 1 3
vwire metal3 3.4 [expr {$mirror_y - 0.4}] [expr {$load_y - 0.3}] 0.33
vias 3.4 [expr {$load_y - 0.3}] 2 3

# PMOS diode and standby pull-up, gate pads at the bottom, sources up to the supply rail
device MDIO pfet_01v8 2.4 $load_y 0 {w 2 l 0.15 nf 1 topc 0}
device MOFF pfet_01v8 4.28 $load_y 0 {w 1 l 0.15 nf 1 topc 0}
vwire metal1 2.18 [expr {$load_y + 0.9}] $supply_y 0.23
vwire metal1 4.5 [expr {$load_y + 0.4}] $supply_y 0.23

# Drains together on the bias line, the diode's gate to its drain
vias 2.62 [expr {$load_y - 0.3}] 1 2
vias 4.06 [expr {$load_y - 0.3}] 1 2
hwire metal2 2.46 4.22 [expr {$load_y - 0.3}] 0.26
hwire metal1 2.255 2.735 [expr {$load_y - 1.32}] 0.23
rect metal1 2.505 [expr {$load_y - 1.32}] 2.735 [expr {$load_y - 0.9}]

# Enable from the switch's gate up to the pull-up's gate
vwire metal1 4.28 [expr {$mirror_y - 1.39}] [expr {$load_y - 0.82}] 0.23

# Rails and well
tap psub -4.5 4.6 $rail_y
tap nwell 1.4 5.3 $supply_y
rect nwell 1.2 [expr {$load_y - 1.6}] 5.5 [expr {$supply_y + 0.45}]

# Ports
pin ibias metal1 -3.7 [expr {$mirror_y + 1.32}]
pin bias metal2 3.0 [expr {$load_y - 0.3}]
pin en metal1 4.28 [expr {$mirror_y + 2.0}]
pin vdd metal1 5.15 $supply_y
pin vss metal1 4.45 $rail_y

# Write the GDS
write_cell
