# Boctide logic constraints

# Reference, 7.5 ns against 8.0 ns at the top of the 120 to 125 MHz range
set ref_period 7.5
set logic_period [expr {2 * $ref_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Logic clock from the divider register, on its output pin because no gate follows it
create_generated_clock -name clk_logic -source [get_ports ref_clk] -divide_by 2 \
    [get_pins {clk_logic$_DFF_PN0_/Q}]

# Logic clock as it leaves for the register port and the comparators
create_generated_clock -name clk_logic_port -source [get_pins {clk_logic$_DFF_PN0_/Q}] \
    -divide_by 1 [get_ports clk_logic]

# Feedback and divide-by-8 state of the TSPC divider. In lock, fb rises with the reference,
# q8 is high for the first quarter of each half, and its falling edges mark the quarter points.
# The reference check runs only in lock, so the reference and divider clocks are timed as
# related, which is how the check samples the reference's edge count with one flip-flop.
create_clock -name fb -period $ref_period [get_ports fb]
create_clock -name q8 -period [expr {$ref_period / 2}] \
    -waveform [list 0 [expr {$ref_period / 4}]] [get_ports q8]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Cover the reference's jitter
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Between the reference and the divider, cover also the phase error that lock allows (the phase
# check's bound, about 105 ps) and q8's lead of one divider stage
foreach {from to} {ref_clk {fb q8} {fb q8} ref_clk} {
    set_clock_uncertainty -setup 0.25 -from [get_clocks $from] -to [get_clocks $to]
    set_clock_uncertainty -hold 0.15 -from [get_clocks $from] -to [get_clocks $to]
}

# Drivers and loads of the analog loop's CMOS ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Register port, launched and captured by the logic clock from the clk_logic port
set register_inputs [get_ports {reg_address* reg_write_data* reg_write_enable}]
set register_outputs [get_ports {reg_read_data*}]
set_input_delay -clock clk_logic_port -max [expr {0.4 * $logic_period}] $register_inputs
set_input_delay -clock clk_logic_port -min 0.3 $register_inputs
set_output_delay -clock clk_logic_port -max [expr {0.4 * $logic_period}] $register_outputs
set_output_delay -clock clk_logic_port -min 0 $register_outputs

# Bank and trim codes, settled within the logic cycle of each change
set_output_delay -clock clk_logic -max [expr {0.2 * $logic_period}] [get_ports {band* trim*}]
set_output_delay -clock clk_logic -min 0 [get_ports {band* trim*}]

# Analog controls, retimed on the reference's falling edge, reach the detector and divider
# ahead of the next rising edge
set controls [get_ports {bias_en en cp_en preset pfd_rst_n div_rst_n out_en}]
set_output_delay -clock ref_clk -max 1.0 $controls
set_output_delay -clock ref_clk -min 0 $controls

# Phase check, settled within 2 ns of the earlier detector input edge and sampled on the
# reference's falling edge
set_input_delay -clock ref_clk -max 2.0 [get_ports phase_high]
set_input_delay -clock ref_clk -min 0.1 [get_ports phase_high]

# Comparators, clocked from the clk_logic port and settled within half its period
set comparators [get_ports {amp_high vctrl_high vctrl_low}]
set_input_delay -clock clk_logic_port -max [expr {0.5 * $logic_period}] $comparators
set_input_delay -clock clk_logic_port -min 0 $comparators

# The comparators can change as the logic clock rises, so their first flip-flops in sync2
# have no hold requirement
set_false_path -hold -from $comparators

# Reset, asserted at any time and released asynchronously. It is released through reset_sync
# to the logic, and the reference-clocked flip-flops that it clears directly start a cycle
# early or late without harm, so release is bounded but has no removal check.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 3.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The sequencer's registers on the reference keep their reset values at their inputs until the
# second reference edge after the logic's reset is released, so that release may reach them a
# reference cycle late
set_multicycle_path -setup 2 -from [get_cells {reset_sync?1?*}] -to [get_clocks ref_clk]
set_multicycle_path -hold 1 -from [get_cells {reset_sync?1?*}] -to [get_clocks ref_clk]

# The sequencer's request register loads only on the reference edges that the logic clock rises
# on, so paths from the logic clock to it have a whole logic cycle
set request [get_cells {u_sequencer.request*}]
set_multicycle_path -setup 2 -from [get_clocks clk_logic] -to $request
set_multicycle_path -hold 1 -from [get_clocks clk_logic] -to $request

# The logic's reset is released while div_rst_n, cleared by the same reset, holds the divider
# in reset, so fb and q8 stand still at that release and it has no recovery check
set_false_path -from [get_cells {reset_sync?1?*}] -to [get_clocks {fb q8}]

# fb and q8 reach the logic clock only through the two-flop synchronisers of the count and of
# the reference loss. The count's bits change a quarter fb period apart, so its bound keeps
# their skew below that.
set count_sync [get_cells {u_fb_count.sync_phase.meta*}]
set_max_delay -ignore_clock_latency 1.5 -from [get_clocks {fb q8}] -to $count_sync
set_false_path -hold -from [get_clocks {fb q8}] -to $count_sync

set loss_sync [get_cells {sync_lost.meta*}]
set_max_delay -ignore_clock_latency [expr {$ref_period / 2}] -from [get_clocks {fb q8}] -to $loss_sync
set_false_path -hold -from [get_clocks {fb q8}] -to $loss_sync

# Lock reaches the q8 domain through the two-flop synchroniser lock_sync
set lock_sync [get_cells {u_reference_check.lock_sync?0?*}]
set_max_delay -ignore_clock_latency [expr {$ref_period / 2}] -from [get_clocks clk_logic] -to $lock_sync
set_false_path -hold -from [get_clocks clk_logic] -to $lock_sync

# A missing reference edge gates cp_en and out_en at the next divider edge, whatever the
# reference does, so that gate is bounded from the divider clocks alone, to half a period
set loss_gates [get_ports {cp_en out_en}]
set_max_delay -ignore_clock_latency [expr {$ref_period / 2}] -from [get_clocks {fb q8}] -to $loss_gates
set_false_path -hold -from [get_clocks {fb q8}] -to $loss_gates
