Window comparators on a slow vctrl ramp
.param span=0.02 step=0.5m vhi_op=1.29 vlo_op=0.395 tstart=0.3u tmove=50n thold=0.6u
.param tramp={2 * span / step * 16n}
.param vco_diode_w=6 vco_diode_l=0.35

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xdcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1
xdvco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W={vco_diode_w} L={vco_diode_l}

* vctrl up through vhi, then down through vlo, step mV per clock period; the operating
* point's levels set the ends, so that each ramp runs span either side of its own level
vvctrl vctrl 0 pwl(0 {vhi_op - span} {tstart} {vhi_op - span} {tstart + tramp} {vhi_op + span}
+ {tstart + tramp + tmove} {vlo_op + span} {tstart + tramp + tmove + thold} {vlo_op + span}
+ {tstart + 2 * tramp + tmove + thold} {vlo_op - span})
xsense vctrl sense 0 vctrl_sense

* 62.5 MHz logic clock through a kit inverter, rising at 8 ns + k 16 ns
vck ckin 0 pulse({vdd} 0 8n 30p 30p 7.97n 16n)
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xcomphigh sense vhi clk vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense sense clk vctrl_low en vdd 0 comp
xloadhigh vctrl_high 0 0 vdd vdd vctrl_high_b sky130_fd_sc_hd__inv_1
xloadlow vctrl_low 0 0 vdd vdd vctrl_low_b sky130_fd_sc_hd__inv_1

* as in comp_offset: gear, and no step above 20 ps
.option method=gear reltol=1e-4
.csparam span_s = {span}
.csparam tstart_s = {tstart}
.csparam tramp_s = {tramp}
.csparam tmove_s = {tmove}
.csparam thold_s = {thold}

.control
set num_threads=1

* take the levels from the operating point and centre both ramps on them
op
let vhi_level = v(vhi)
let vlo_level = v(vlo)
echo vhi_op_v = $&vhi_level
echo vlo_op_v = $&vlo_level
alterparam vhi_op = $&vhi_level
alterparam vlo_op = $&vlo_level
reset
destroy all

let t_up = tstart_s + tramp_s
let t_low_start = t_up + tmove_s + thold_s
let t_stop = t_low_start + tramp_s
tran 20p $&t_stop 0 20p
let half = v(vdd)[0] / 2
let step_mv = span_s * 2 / tramp_s * 16e-9 * 1000
echo ramp_step_mv = $&step_mv

* both outputs low with each ramp span short of its level
let t_quiet = tstart_s - 16e-9
meas tran high_start max v(vctrl_high) from=$&t_quiet to=$&tstart_s
let t_quiet = t_low_start - 16e-9
meas tran low_start max v(vctrl_low) from=$&t_quiet to=$&t_low_start
echo high_before_ramp_v = $&high_start
echo low_before_ramp_v = $&low_start

* Read each trip as the sense node's mean less the level's mean over the clock period that
* ends at the deciding edge. The comparators kick both inputs at every edge, so a reading at
* one instant depends on where it falls in the period, while the loop sees the mean.
meas tran high_peak max v(vctrl_high) from=$&tstart_s to=$&t_up
let upper_decided = high_peak gt half
echo upper_decided = $&upper_decided
let t_high = -1
meas tran t_high when v(vctrl_high)=$&half rise=1 from=$&tstart_s to=$&t_up
if upper_decided ne (t_high gt 0)
  echo "Error: the upper output's peak and its crossing of half the supply disagree"
  quit 1
end
if upper_decided
  let t_edge = 8e-9 + 16e-9 * floor((t_high - 8e-9) / 16e-9)
  let t_period = t_edge - 16e-9
  meas tran sense_high avg v(sense) from=$&t_period to=$&t_edge
  meas tran level_high avg v(vhi) from=$&t_period to=$&t_edge
  meas tran vctrl_high_mean avg v(vctrl) from=$&t_period to=$&t_edge
  let upper_trip_mv = (sense_high - level_high) * 1000
  let upper_vctrl_past_mv = (vctrl_high_mean - level_high) * 1000
  echo upper_trip_mv = $&upper_trip_mv
  echo upper_vctrl_past_mv = $&upper_vctrl_past_mv
  meas tran t_high_last when v(vctrl_high)=$&half rise=last from=$&tstart_s to=$&t_up
  let t_edge = 8e-9 + 16e-9 * floor((t_high_last - 8e-9) / 16e-9)
  let t_period = t_edge - 16e-9
  meas tran sense_high_last avg v(sense) from=$&t_period to=$&t_edge
  meas tran level_high_last avg v(vhi) from=$&t_period to=$&t_edge
  let upper_settled_trip_mv = (sense_high_last - level_high_last) * 1000
  echo upper_settled_trip_mv = $&upper_settled_trip_mv
  meas tran high_end find v(vctrl_high) at=$&t_up
  let upper_high_at_end = high_end gt half
  echo upper_high_at_end = $&upper_high_at_end
else
  meas tran sense_top max v(sense) from=$&tstart_s to=$&t_up
  meas tran level_top find v(vhi) at=$&t_up
  let upper_past_mv = (sense_top - level_top) * 1000
  echo upper_past_without_decision_mv = $&upper_past_mv
end

* lower comparator on the falling ramp
meas tran low_peak max v(vctrl_low) from=$&t_low_start to=$&t_stop
let lower_decided = low_peak gt half
echo lower_decided = $&lower_decided
let t_low = -1
meas tran t_low when v(vctrl_low)=$&half rise=1 from=$&t_low_start to=$&t_stop
if lower_decided ne (t_low gt 0)
  echo "Error: the lower output's peak and its crossing of half the supply disagree"
  quit 1
end
if lower_decided
  let t_edge = 8e-9 + 16e-9 * floor((t_low - 8e-9) / 16e-9)
  let t_period = t_edge - 16e-9
  meas tran sense_low avg v(sense) from=$&t_period to=$&t_edge
  meas tran level_low avg v(vlo) from=$&t_period to=$&t_edge
  meas tran vctrl_low_mean avg v(vctrl) from=$&t_period to=$&t_edge
  let lower_trip_mv = (level_low - sense_low) * 1000
  let lower_vctrl_past_mv = (level_low - vctrl_low_mean) * 1000
  echo lower_trip_mv = $&lower_trip_mv
  echo lower_vctrl_past_mv = $&lower_vctrl_past_mv
  meas tran t_low_last when v(vctrl_low)=$&half rise=last from=$&t_low_start to=$&t_stop
  let t_edge = 8e-9 + 16e-9 * floor((t_low_last - 8e-9) / 16e-9)
  let t_period = t_edge - 16e-9
  meas tran sense_low_last avg v(sense) from=$&t_period to=$&t_edge
  meas tran level_low_last avg v(vlo) from=$&t_period to=$&t_edge
  let lower_settled_trip_mv = (level_low_last - sense_low_last) * 1000
  echo lower_settled_trip_mv = $&lower_settled_trip_mv
  meas tran low_end find v(vctrl_low) at=$&t_stop
  let lower_high_at_end = low_end gt half
  echo lower_high_at_end = $&lower_high_at_end
else
  meas tran sense_bottom min v(sense) from=$&t_low_start to=$&t_stop
  meas tran level_bottom find v(vlo) at=$&t_stop
  let lower_past_mv = (level_bottom - sense_bottom) * 1000
  echo lower_past_without_decision_mv = $&lower_past_mv
end
.endc
.end
