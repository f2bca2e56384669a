# Logic clock's divider register

# Size the divider up, because it drives the whole logic clock tree and no gate follows it
replace_cell [get_cells {clk_logic$_DFF_PN0_}] sky130_fd_sc_hd__dfrtp_4
