* Boctide analog loop

.subckt pll_analog ref band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ bias_en en cp_en preset pfd_rst_n div_rst_n out_en clk_logic
+ clk_out fb q4 q8 amp_high vctrl_high vctrl_low vctrl phase_high vdd vss

* bias, on through standby
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 bias_en vdd vss bias

* oscillator
xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ ibias_vco en vdd vss vco
xamp outp outn vpk en vdd vss amp_detect

* divide-by-two and buffers
xdiv2bias ibias_div div_bias en vdd vss div2_bias
xdiv2 outp outn d2p d2n div_bias vdd vss div2
xbufout d2p d2n clk_out out_en vdd vss cml2cmos
xbuffb d2p d2n fbclk en vdd vss cml2cmos
xdiv16 fbclk div_rst_n fb q4 q8 vdd vss tspc_div16

* phase detector, pump, filter
xpfd ref fb pfd_rst_n up upb dn dnb vdd vss pfd
xcp up upb dn dnb ibias_cp preset vmid cp_en vctrl vdd vss cp
xfilter vctrl vss loop_filter
xphase upb dn phase_high vdd vss phase_check

* monitors
xcompamp vpk vref clk_logic amp_high en vdd vss comp
xsense vctrl vsense vss vctrl_sense
xcomphigh vsense vhi clk_logic vctrl_high en vdd vss comp_high
* vlo takes the same filter as vsense, so that the lower comparator's kick is common to both its
* inputs and its trip holds on vsense's mean
xsenselo vlo vlo_sense vss vctrl_sense
xcomplow vlo_sense vsense clk_logic vctrl_low en vdd vss comp

* estimated wire loads between blocks
cwire_d2p d2p vss 5f
cwire_d2n d2n vss 5f
cwire_fbclk fbclk vss 3f
cwire_fb fb vss 5f
cwire_ref ref vss 5f
cwire_up up vss 3f
cwire_upb upb vss 3f
cwire_dn dn vss 3f
cwire_dnb dnb vss 3f
cwire_vctrl vctrl vss 10f
cwire_bias div_bias vss 5f

* ibias_det has no consumer in this level yet, so its mirror output stands open
.ends
