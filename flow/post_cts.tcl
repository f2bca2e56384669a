# Timing repair on the built tree

# Clock the reference check's edge counters straight from the reference port, ahead of the
# reference's tree. In lock a reference edge comes a quarter fb period before the q8 edge that
# compares the count, and the count's flip-flop, the compare and its setup take nearly all of it
# at the slow corner.
set block [ord::get_db_block]
set reference [[$block findBTerm ref_clk] getNet]
foreach {name pin} {u_reference_check.rise_toggle$_DFF_PN0_ CLK u_reference_check.fall_toggle$_DFF_NN0_ CLK_N} {
    set terminal [[$block findInst $name] findITerm $pin]
    $terminal disconnect
    $terminal connect $reference
}

# Delay q8 ahead of its tree by one clock delay buffer, placed at its first sink, for the same
# compare
set q8 [[$block findBTerm q8] getNet]
set sinks [$q8 getITerms]
set delay [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__clkdlybuf4s25_2] q8_delay]
set delayed [odb::dbNet_create $block q8_delayed]
$delayed setSigType CLOCK
foreach terminal $sinks {
    $terminal disconnect
    $terminal connect $delayed
}
[$delay findITerm A] connect $q8
[$delay findITerm X] connect $delayed
$delay setLocation {*}[[[lindex $sinks 0] getInst] getLocation]
$delay setPlacementStatus PLACED
global_connect

# Read the SDC again with the tree built, and repair against the 5 % derate
set ::clock_tree_built 1
read_sdc $::env(BOCTIDE_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
estimate_parasitics -placement

# Fix the logic clock's source latency at its slow corner arrival at the divider, and the port
# clock's between its fast and slow arrivals at the port. With both corners loaded, the timer
# otherwise takes one corner's latency up to the divider at launch and the other's at capture,
# which shows setup and hold misses inside the logic clock that neither corner has alone.
set divider [get_pins {clk_logic$_DFF_PN0_/Q}]
set_clock_latency -source [get_property $divider arrival_max_rise] [get_clocks clk_logic]

foreach terminal [[[$block findBTerm clk_logic] getNet] getITerms] {
    if {[$terminal isOutputSignal]} {
        set port_driver [get_pins "[[$terminal getInst] getName]/[[$terminal getMTerm] getName]"]
    }
}
set_clock_latency -source -early [get_property $port_driver arrival_min_rise] [get_clocks clk_logic_port]
set_clock_latency -source -late [get_property $port_driver arrival_max_rise] [get_clocks clk_logic_port]
puts "logic clock source latency [get_property $divider arrival_max_rise] ns, port clock\
      [get_property $port_driver arrival_min_rise] to [get_property $port_driver arrival_max_rise] ns"

repair_timing_helper -setup
repair_timing_helper -hold
unset_clock_latency -source [get_clocks {clk_logic clk_logic_port}]

detailed_placement
