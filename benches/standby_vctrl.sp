Level of vctrl after a long standby
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_analog.spice

* After a long standby vctrl sits at the DC point of the standby state, where the pump's
* keeper and the leakage of the pump, the varactors and the filters leave it.
.param band=13 trim=4 tref=8n

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* code bits held through standby
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* controls as the logic drives them in standby
vbiasen bias_en 0 {vdd}
ven en 0 0
vpreset preset 0 0
vcpen cp_en 0 0
vpfdrst pfd_rst_n 0 0
vdivrst div_rst_n 0 0
vouten out_en 0 0

* reference and logic clock through their buffers, at a level since the point is DC
vrefsrc refin 0 0
xrefa refin bench_gnd bench_gnd bench bench refb sky130_fd_sc_hd__inv_2
xrefb refb bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_4
vclksrc clkin 0 0
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

xpll ref band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ bias_en en cp_en preset pfd_rst_n div_rst_n out_en clk_logic
+ clk_out fb q4 q8 amp_high vctrl_high vctrl_low vctrl phase_high vdd 0 pll_analog
cout clk_out 0 20f
xphase_load phase_high bench_gnd bench_gnd bench bench phase_high_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* at the corner's own temperature, then at 125 C, where the leakage is largest;
* option temp holds until the next reset
op
echo standby_vctrl_corner_v = $&v(vctrl)
option temp=125
op
echo standby_vctrl_v = $&v(vctrl)
echo standby_c1_v = $&v(xpll.xfilter.zero)
.endc
.end
