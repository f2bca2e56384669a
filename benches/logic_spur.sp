Logic clock tone on vctrl from the window comparators
.param c2=1.37e-12 vpre=0.85 tlogic=8n tspur=430n vhigh=1.29 iramp=20u ramp=20u tstart=0.17 trise=1.5u
.param cvar=0.41p wvar={sqrt(cvar/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}
.csparam tspur={tspur} trise={trise} c2={c2} vstart={vhigh-tstart} ramp_a={ramp}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* bias on, detector in reset and quiet as between edges in lock, pump enabled and idle
ven en 0 {vdd}
vpreset preset 0 0
vcpen cp_en 0 {vdd}
vpfdrst pfd_rst_n 0 0
vref ref 0 0
vfb fb 0 0

* logic clock at 62.5 MHz through a source impedance and a kit inverter
vclksrc clksrc 0 pulse({vdd} 0 {tlogic} 100p 100p {tlogic-100p} {2*tlogic})
rclksrc clksrc clkin 50
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

* loop blocks on vctrl
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xpfd ref fb pfd_rst_n up upb dn dnb vdd 0 pfd
xphase upb dn phase_high vdd 0 phase_check
xcp up upb dn dnb ibias_cp preset vmid cp_en vctrl vdd 0 cp
xfilter vctrl 0 loop_filter

* logic input on phase_high
xphase_load phase_high bench_gnd bench_gnd bench bench phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f

* varactors' vctrl load as a kit capacitor, the committed shunt less the filter's C2
xvarcap vctrl 0 sky130_fd_pr__cap_mim_m3_1 W={wvar} L={wvar} MF=1 m=1

* window comparators behind the sense filter, outputs loaded as logic inputs
xsense vctrl vsense 0 vctrl_sense
xcomphigh vsense vhi clk_logic vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense vsense clk_logic vctrl_low en vdd 0 comp
cload_high vctrl_high 0 5f
cload_low vctrl_low 0 5f

* wire loads as in the analog loop
cwire_vctrl vctrl 0 10f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f

* upper trip after the crossing, for the ramp's stop
* The comparator's output can start high from the DC point, so the stop waits for vctrl past vhi too.
btrip trip_flag 0 v = u(v(vctrl) - v(vhi)) * u(v(vctrl_high) - 0.9)

* charge ramp on vctrl for the window crossing, off in the tone run
iramp 0 vctrl {iramp}

* filter for its own C2, 1 GOhm for a DC path
iac 0 lfin dc 0 ac 1
rdc lfin 0 1g
xlfa lfin 0 loop_filter

.ic v(vctrl)={vpre} v(xfilter.zero)={vpre}
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the varactor stand-in from the filter's own C2 at 1 GHz
ac lin 1 1g 1g
let filter_c2_f = imag(1 / v(lfin)) / (2 * pi * 1e9)
let load = const.c2 - filter_c2_f
echo filter_c2_f = $&filter_c2_f
echo vctrl_load_f = $&load
if load <= 0
  echo "Error: the committed shunt is below the filter's C2"
  quit 1
end
alterparam cvar = $&load

* tone run, vctrl held in the middle of the window
alterparam iramp = 0
reset
save v(vctrl) v(vsense)
tran 10p $&const.tspur 0 50p
wrdata spur.txt v(vctrl) v(vsense)
let spur_end_s = time[length(time) - 1]
echo spur_end_s = $&spur_end_s
destroy all

* window crossing, vctrl ramped through vhi until the upper output trips
* trise bounds the run; a filter with more shunt on vctrl ramps slower
alterparam iramp = $&const.ramp_a
alterparam vpre = $&const.vstart
reset
save v(vctrl) v(vhi) v(vctrl_high) v(trip_flag)
stop when v(trip_flag) > 0.5
tran 10p $&const.trise 0 50p
meas tran cross_s when v(vctrl)=v(vhi) rise=1
meas tran trip_s when v(vctrl_high)=0.9 rise=1
if cross_s > 0 & trip_s > cross_s
  meas tran vctrl_trip find v(vctrl) at=trip_s
  meas tran vhi_trip find v(vhi) at=trip_s
  meas tran vctrl_cross find v(vctrl) at=cross_s
  let recentre_delay_ns = (trip_s - cross_s) * 1e9
  let trip_above_mv = (vctrl_trip - vhi_trip) * 1e3
  let ramp_mv_per_us = (vctrl_trip - vctrl_cross) / (trip_s - cross_s) * 1e-3
  echo recentre_delay_ns = $&recentre_delay_ns
  echo trip_above_vhi_mv = $&trip_above_mv
  echo ramp_mv_per_us = $&ramp_mv_per_us
else
  echo "Error: vctrl_high did not rise after vctrl crossed vhi"
  quit 1
end
.endc
.end
