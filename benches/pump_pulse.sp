Pump charge of one pulse against its width, from the lock point into the filter
* vctrl carries the filter, the sense filter and comparators, and a kit MIM for the varactors'
* measured shunt, without the running oscillator, so that a dozen widths run in seconds. The
* pump's charge per pulse against width scales the small-signal current that pump_load.sp reads
* with the oscillator, for the model's long pulses.
.param vpre=0.8 cvar=0.46p offset=0 tref=8n tclkq=0.4n
.param wvar={sqrt(cvar/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}
.csparam tref={tref}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* controls, detector released before the first edges
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
vpreset preset 0 0
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})

* one pair of edges 3 ns in, fb late by offset, through a source impedance and kit inverters
vref refg 0 pulse({vdd} 0 3.013n 50p 50p {tref/2-50p} {tref})
vfb fbg 0 pulse({vdd} 0 {3.013n+offset} 50p 50p {tref/2-50p} {tref})
rref refg refs 50
rfb fbg fbs 50
xiref refs bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_2
xifb fbs bench_gnd bench_gnd bench bench fb sky130_fd_sc_hd__inv_2

* logic clock running as in lock
vclksrc clksrc 0 pulse({vdd} 0 {3.013n+tclkq} 100p 100p {tref-100p} {2*tref})
rclksrc clksrc clkin 50
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

* detector, pump and vctrl load as in pll_analog
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
xphase upb dn phase_high vdd 0 phase_check
xphase_load phase_high 0 0 vdd vdd phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f
xcp up upb dn dnb ibias_cp preset vmid cp_en pump vdd 0 cp
vpump pump vctrl 0
xfilter vctrl 0 loop_filter
xvarcap vctrl 0 sky130_fd_pr__cap_mim_m3_1 W={wvar} L={wvar} MF=1 m=1
xsense vctrl vsense 0 vctrl_sense
xcomphigh vsense vhi clk_logic vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense vsense clk_logic vctrl_low en vdd 0 comp
cload_high vctrl_high 0 5f
cload_low vctrl_low 0 5f

* wire loads as in pll_analog
cwire_vctrl vctrl 0 10f
cwire_ref ref 0 5f
cwire_fb fb 0 5f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f

.ic v(vctrl)={vpre} v(xfilter.zero)={vpre} v(vsense)={vpre}
.option method=trap rshunt=1e12

.control
set num_threads=1

* charge of the one pulse at each offset, fb early first
setplot const
let points = 0
foreach offset_ps -2000 -1500 -1000 -500 -250 -100 100 250 500 1000 1500 2000
  setplot const
  let offset_s = $offset_ps * 1e-12
  alterparam offset = $&offset_s
  reset
  save i(vpump) v(vctrl)
  tran 10p 8.8n 0 10p
  let charge = 1
  meas tran charge integ i(vpump) from=0.8n to=8.8n
  if charge = 1
    echo "Error: pump charge not measured at offset $offset_ps ps"
    quit 1
  end
  let vctrl_low = 0
  let vctrl_high = 0
  meas tran vctrl_low min v(vctrl) from=0.8n to=8.8n
  meas tran vctrl_high max v(vctrl) from=0.8n to=8.8n
  echo pulse_{$&const.points}_s = $&const.offset_s
  echo pulse_{$&const.points}_c = $&charge
  echo pulse_{$&const.points}_vctrl_low_v = $&vctrl_low
  echo pulse_{$&const.points}_vctrl_high_v = $&vctrl_high
  let const.points = const.points + 1
  destroy all
end
echo pulse_points = $&const.points
.endc
.end
