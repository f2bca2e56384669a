Behavioural loop
* XSPICE oscillator, divider and detector around the loop filter cell, the first step before the transistor blocks
.param fref=125e6 kvco=120e6 f0=3.95e9 icp=400e-6
vdd vdd 0 {vdd}
vzero zero 0 0

* reference
aref zero refclk_d reference
.model reference d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* oscillator and divide-by-32
aosc vctrl vco_d oscillator
.model oscillator d_osc(cntl_array=[0 1.8] freq_array=[{f0-kvco*0.85} {f0+kvco*(1.8-0.85)}] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
adiv vco_d fb_d divider
.model divider d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* phase detector, 300 ps reset delay
aup one refclk_d zero reset_d up_d upn_d flipflop
adn one fb_d zero reset_d dn_d dnn_d flipflop
.model flipflop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
aand [up_d dn_d] reset0_d gate
.model gate d_and(rise_delay=300e-12 fall_delay=10e-12)
abuf reset0_d reset_d buffer
.model buffer d_buffer(rise_delay=10e-12 fall_delay=10e-12)
aone one pullup
.model pullup d_pullup
abridge [up_d dn_d] [up dn] bridge
.model bridge dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)

* pump and filter
bcp 0 vctrl i={icp}*(v(up)-v(dn))/1.8
xfilter vctrl 0 loop_filter
.ic v(vctrl)=0.85

.option method=trap
.control
set num_threads=1
tran 20p 3u 0 20p uic
meas tran vctrl_locked_v avg v(vctrl) from=2.8u to=3u
.endc
.end
