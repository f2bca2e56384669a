Loop settling with behavioural oscillator and dividers
* Detector, pump, filter, bias and comparators are transistors. The oscillator and the divide-by-32
* are one XSPICE phase integrator on the tuning bench's curve, giving fb at f(vctrl)/32.

.param v0=0.3 v1=0.54 v2=0.78 v3=0.85 v4=1.02 v5=1.26 v6=1.5
.param f0=3.918e9 f1=3.945e9 f2=3.985e9 f3=3.997e9 f4=4.026e9 f5=4.056e9 f6=4.070e9
.param cvar=0.45p vpre=0.85 phase0=0 tref=8n trelease=20n tclkq=0.4n tdelay=6.6n tstop=3u
.csparam tstop={tstop}

* varactor load on vctrl as a kit capacitor, square sides from the kit's own area terms
.param wvar={sqrt(cvar/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* controls, logic stand-ins
ven en 0 {vdd}
vpreset preset 0 0
vcpen cp_en 0 {vdd}
vpfdrst pfd_rst_n 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
vpk vpk 0 0

* reference through a source impedance and kit buffers
vrefsrc refsrc 0 pulse(0 {vdd} {tdelay} 100p 100p {tref/2-100p} {tref})
rrefsrc refsrc refin 50
xrefa refin bench_gnd bench_gnd bench bench refb sky130_fd_sc_hd__inv_2
xrefb refb bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_4

* logic clock from the logic's divide-by-two, rising tclkq after every second reference edge
vclksrc clksrc 0 pulse({vdd} 0 {tdelay+tclkq} 100p 100p {tref-100p} {2*tref})
rclksrc clksrc clkin 50
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

* oscillator and divide-by-32 on the tuning curve
* d_osc interpolates the table linearly, and its delays are set to 1 ps because the default is 1 ns.
aosc vctrl fb_d oscillator
.model oscillator d_osc(cntl_array=[{v0} {v1} {v2} {v3} {v4} {v5} {v6}]
+ freq_array=[{f0/32} {f1/32} {f2/32} {f3/32} {f4/32} {f5/32} {f6/32}]
+ duty_cycle=0.5 init_phase={phase0} rise_delay=1e-12 fall_delay=1e-12)

* feedback edge through the divider's own output buffer kind
abridge [fb_d] [fbin] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60e-12 t_fall=60e-12)
xfbbuf fbin 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xvarcap vctrl 0 sky130_fd_pr__cap_mim_m3_1 W={wvar} L={wvar} MF=1 m=1

* transistor blocks
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xpfd ref fb pfd_rst_n up upb dn dnb vdd 0 pfd
xphase upb dn phase_high vdd 0 phase_check
xcp up upb dn dnb ibias_cp preset vmid cp_en vctrl vdd 0 cp
xfilter vctrl 0 loop_filter
xcompamp vpk vref clk_logic amp_high en vdd 0 comp
xsense vctrl vsense 0 vctrl_sense
xcomphigh vsense vhi clk_logic vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense vsense clk_logic vctrl_low en vdd 0 comp

* logic input on phase_high
xphase_load phase_high bench_gnd bench_gnd bench bench phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f

* wire loads as in the analog loop, less vctrl's, which the varactor load includes
cwire_fb fb 0 5f
cwire_ref ref 0 5f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_bias div_bias 0 5f

* vctrl preset on both filter nodes, detector in reset until trelease
.ic v(vctrl)={vpre} v(xfilter.zero)={vpre}

* A 1 TOhm shunt on every node lets the operating point converge at ff, where it hung
* without one. It leaks under 2 pA from vctrl.
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl)
* Steps of 50 ps at most suit the behavioural oscillator. Against 20 ps they move a phase
* error by up to 3 ps and save a third of the CPU time.
tran 10p $&tstop 0 50p
wrdata settling.txt v(ref) v(fb) v(vctrl)
let settling_end_s = time[length(time) - 1]
echo settling_end_s = $&settling_end_s
.endc
.end
