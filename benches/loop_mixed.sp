Loop with transistor detector, pump, filter and bias
* XSPICE oscillator and divide-by-32 close the loop around the transistor cells, the second step towards the whole loop
.param fref=125e6 kvco=120e6 f0=3.95e9 trelease=100n
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vzero zero 0 0

* controls, logic stand-ins
ven en 0 {vdd}
vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
vcpen cp_en 0 {vdd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
abridge_rst [rst_n] [rst_d] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)

* reference and oscillator with divider
aref zero refclk_d reference
.model reference d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5 init_phase=40 rise_delay=1e-12 fall_delay=1e-12)
aosc vctrl vco_d oscillator
.model oscillator d_osc(cntl_array=[0 1.8] freq_array=[{f0-kvco*0.85} {f0+kvco*(1.8-0.85)}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv vco_d fb_d divider
.model divider d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
agate [fb_d rst_d] fbgated_d gate
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
abridge [refclk_d fbgated_d] [refa fba] bridge
.model bridge dac_bridge(out_low=0 out_high=1.8 t_rise=80e-12 t_fall=80e-12)

* clock edges through kit inverters
xrefa refa 0 0 bench bench refb sky130_fd_sc_hd__inv_2
xrefb refb 0 0 bench bench ref sky130_fd_sc_hd__inv_2
xfba fba 0 0 bench bench fbb sky130_fd_sc_hd__inv_2
xfbb fbb 0 0 bench bench fb sky130_fd_sc_hd__inv_2

* transistor blocks
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibias_cp preset vmid cp_en vctrl vdd 0 cp
xfilter vctrl 0 loop_filter
xdiv2bias ibias_div div_bias en vdd 0 div2_bias

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 3u 0 20p
wrdata mixed.txt v(ref) v(fb) v(vctrl)
meas tran vctrl_locked_v avg v(vctrl) from=2.8u to=3u
.endc
.end
