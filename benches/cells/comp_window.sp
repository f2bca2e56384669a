Window comparators on a vctrl ramp
* vctrl ramps from vmid up to the supply and back down to 0 V, and the sense filter feeds both
* window comparators against the bias block's vhi and vlo, as in the analog top level. A
* comparator's trip is the sense node's distance past its level at the clock edge that first
* sets its output.
.param tramp=1.5u tstart=100n vco_diode_w=6 vco_diode_l=0.35

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xdcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1
xdvco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W={vco_diode_w} L={vco_diode_l}

* vctrl from vmid, up over tramp, then down over tramp
bvctrl vctrl 0 V = {v(vmid) + (vdd - v(vmid)) * min(max((time - tstart) / tramp, 0), 1)
+ - vdd * min(max((time - tstart - tramp) / tramp, 0), 1)}
xsense vctrl sense 0 vctrl_sense

* 62.5 MHz logic clock through a kit inverter, rising at 8 ns + k 16 ns; each trip is read 0.1 ns
* before the deciding edge, because the comparators kick the sense node at every edge
vck ckin 0 pulse({vdd} 0 8n 30p 30p 7.97n 16n)
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xcomphigh sense vhi clk vctrl_high en vdd 0 comp
xcomplow vlo sense clk vctrl_low en vdd 0 comp
xloadhigh vctrl_high 0 0 vdd vdd vctrl_high_b sky130_fd_sc_hd__inv_1
xloadlow vctrl_low 0 0 vdd vdd vctrl_low_b sky130_fd_sc_hd__inv_1

* as in comp_offset: gear, and no step above 20 ps
.option method=gear reltol=1e-4
.csparam tramp_s = {tramp}
.csparam tstart_s = {tstart}

.control
set num_threads=1
let tup = tstart_s + tramp_s
let tstop = tstart_s + 2 * tramp_s
tran 20p $&tstop 0 20p
let half = v(vdd)[0] / 2

* both outputs low at vmid before the ramp
let high_start = -1
let low_start = -1
meas tran high_start max v(vctrl_high) from=50n to=$&tstart_s
meas tran low_start max v(vctrl_low) from=50n to=$&tstart_s
echo window_high_at_vmid_v = $&high_start
echo window_low_at_vmid_v = $&low_start

* upper comparator on the rising ramp, decided when its output crosses half the supply
meas tran high_peak max v(vctrl_high) from=$&tstart_s to=$&tup
let upper_decided = high_peak gt half
echo upper_decided = $&upper_decided
let t_high = -1
meas tran t_high when v(vctrl_high)=$&half rise=1 from=$&tstart_s to=$&tup
if upper_decided ne (t_high gt 0)
  echo "Error: the upper output's peak and its crossing of half the supply disagree"
  quit 1
end
if upper_decided
  let t_edge = 8e-9 + 16e-9 * floor((t_high - 8e-9) / 16e-9) - 0.1e-9
  meas tran sense_high find v(sense) at=$&t_edge
  meas tran level_high find v(vhi) at=$&t_edge
  let upper_trip_mv = (sense_high - level_high) * 1000
  echo upper_trip_mv = $&upper_trip_mv
else
  meas tran sense_top max v(sense) from=$&tstart_s to=$&tup
  meas tran level_top find v(vhi) at=$&tup
  let upper_past_mv = (sense_top - level_top) * 1000
  echo upper_past_without_decision_mv = $&upper_past_mv
end

* lower comparator on the falling ramp
meas tran low_peak max v(vctrl_low) from=$&tup to=$&tstop
let lower_decided = low_peak gt half
echo lower_decided = $&lower_decided
let t_low = -1
meas tran t_low when v(vctrl_low)=$&half rise=1 from=$&tup to=$&tstop
if lower_decided ne (t_low gt 0)
  echo "Error: the lower output's peak and its crossing of half the supply disagree"
  quit 1
end
if lower_decided
  let t_edge = 8e-9 + 16e-9 * floor((t_low - 8e-9) / 16e-9) - 0.1e-9
  meas tran sense_low find v(sense) at=$&t_edge
  meas tran level_low find v(vlo) at=$&t_edge
  let lower_trip_mv = (level_low - sense_low) * 1000
  echo lower_trip_mv = $&lower_trip_mv
else
  meas tran sense_bottom min v(sense) from=$&tup to=$&tstop
  meas tran level_bottom find v(vlo) at=$&tstop
  let lower_past_mv = (level_bottom - sense_bottom) * 1000
  echo lower_past_without_decision_mv = $&lower_past_mv
end
.endc
.end
