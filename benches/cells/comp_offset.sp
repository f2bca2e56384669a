Comparator offset, delay and supply current
.param vcm=0.9 vcm_high=1.3 span=0.02 ramp=1.2u en_level={vdd}

* feed the cells apart from the clock driver, each cell from its own supply source
Vdd vdd 0 {vdd}
Vdd_high vdd_high 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {en_level}

* drive the 62.5 MHz clock through a kit inverter, rising at 8 ns + k 16 ns
Vck ckin 0 PULSE({vdd} 0 8n 30p 30p 7.97n 16n)
Xdrv ckin 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2

* ramp the differential up, step it 10 mV down and up for the delay, then ramp it down
Vdiff diff 0 PWL(0 {-span/2} {ramp} {span/2} {ramp+1p} -0.01 {ramp+16n} -0.01 {ramp+16.001n} 0.01 {ramp+40n} 0.01 {ramp+41n} {span/2} {2*ramp+41n} {-span/2})

* comp about vcm and comp_high about vcm_high, each input from 1 kOhm and 50 fF
Bp srcp 0 V = {vcm} + v(diff) / 2
Bn srcn 0 V = {vcm} - v(diff) / 2
Bp_high srcp_high 0 V = {vcm_high} + v(diff) / 2
Bn_high srcn_high 0 V = {vcm_high} - v(diff) / 2
Rp srcp inp 1k
Rn srcn inn 1k
Rp_high srcp_high inp_high 1k
Rn_high srcn_high inn_high 1k
Cp inp 0 50f
Cn inn 0 50f
Cp_high inp_high 0 50f
Cn_high inn_high 0 50f

Xdut inp inn clk out en vdd 0 comp
Xdut_high inp_high inn_high clk out_high en vdd_high 0 comp_high

* load each output as a logic input
Cload out 0 5f
Cload_high out_high 0 5f

* trap and looser tolerances stop on a clock edge at ss with a tiny time step,
* and a step above 20 ps gives false decisions at ff
.option method=gear reltol=1e-4
.csparam ramp_s = {ramp}
.csparam span_s = {span}
.control
set num_threads=1

* comp at the lower and amplitude levels, comp_high about the upper level
let cms = vector(5)
let cms[0] = 0.35
let cms[1] = 0.40
let cms[2] = 0.85
let cms[3] = 0.90
let cms[4] = 0.95
let cms_high = vector(5)
let cms_high[0] = 1.20
let cms_high[1] = 1.25
let cms_high[2] = 1.30
let cms_high[3] = 1.35
let cms_high[4] = 1.40
let k = 0
let delay_max = 0
let delay_high_max = 0
let t_down = ramp_s + 50e-9
let t_stop = 2 * ramp_s + 50e-9
let t_step_low = ramp_s + 1e-10
let t_step_high = ramp_s + 17e-9
let step_mv = span_s / ramp_s * 16e-9 * 1000
echo ramp_step_mv = $&step_mv
while k < 5
  let vc = cms[k]
  let vc_high = cms_high[k]
  alterparam vcm = $&vc
  alterparam vcm_high = $&vc_high
  reset
  echo "running input common modes $&vc and $&vc_high V"
  tran 10p $&t_stop 0 20p
  let half = v(vdd)[0] / 2

  * Each ramp's trip is the differential at the clock edge that set or cleared the output,
  * and the mean of the two is the offset and their difference the hysteresis, within a step
  meas tran peak_cm max v(out) from=40n to=$&ramp_s
  meas tran bottom_cm min v(out) from=$&t_down to=$&t_stop
  if (peak_cm gt half) and (bottom_cm lt half)
    meas tran t_up_cm when v(out)=$&half rise=1 from=40n to=$&ramp_s
    let t_edge = 8e-9 + 16e-9 * floor((t_up_cm - 8e-9) / 16e-9)
    meas tran trip_up_cm find v(diff) at=$&t_edge
    meas tran t_down_cm when v(out)=$&half fall=1 from=$&t_down to=$&t_stop
    let t_edge = 8e-9 + 16e-9 * floor((t_down_cm - 8e-9) / 16e-9)
    meas tran trip_down_cm find v(diff) at=$&t_edge
    let offset_mv = (trip_up_cm + trip_down_cm) / 2 * 1000
    let hysteresis_mv = (trip_up_cm - trip_down_cm) * 1000
    let cm_mv = vc * 1000
    echo "offset_mv_cm$&cm_mv = $&offset_mv"
    echo "hysteresis_mv_cm$&cm_mv = $&hysteresis_mv"
  end

  meas tran peak_high_cm max v(out_high) from=40n to=$&ramp_s
  meas tran bottom_high_cm min v(out_high) from=$&t_down to=$&t_stop
  if (peak_high_cm gt half) and (bottom_high_cm lt half)
    meas tran t_up_high_cm when v(out_high)=$&half rise=1 from=40n to=$&ramp_s
    let t_edge = 8e-9 + 16e-9 * floor((t_up_high_cm - 8e-9) / 16e-9)
    meas tran trip_up_high_cm find v(diff) at=$&t_edge
    meas tran t_down_high_cm when v(out_high)=$&half fall=1 from=$&t_down to=$&t_stop
    let t_edge = 8e-9 + 16e-9 * floor((t_down_high_cm - 8e-9) / 16e-9)
    meas tran trip_down_high_cm find v(diff) at=$&t_edge
    let offset_mv = (trip_up_high_cm + trip_down_high_cm) / 2 * 1000
    let hysteresis_mv = (trip_up_high_cm - trip_down_high_cm) * 1000
    let cm_mv = vc_high * 1000
    echo "offset_mv_high_cm$&cm_mv = $&offset_mv"
    echo "hysteresis_mv_high_cm$&cm_mv = $&hysteresis_mv"
  end

  * delay from the clock edge after the 10 mV steps
  meas tran t_edge_low when v(clk)=0.9 rise=1 from=$&t_step_low
  meas tran t_edge_high when v(clk)=0.9 rise=1 from=$&t_step_high
  meas tran t_out_fall when v(out)=$&half fall=1 from=$&t_step_low
  meas tran t_out_rise when v(out)=$&half rise=1 from=$&t_step_high
  meas tran t_high_fall when v(out_high)=$&half fall=1 from=$&t_step_low
  meas tran t_high_rise when v(out_high)=$&half rise=1 from=$&t_step_high
  meas tran i_avg avg i(Vdd) from=100n to=$&ramp_s
  meas tran i_high_avg avg i(Vdd_high) from=100n to=$&ramp_s
  let cm_mv = vc * 1000
  let delay_rise = (t_out_rise - t_edge_high) * 1e12
  let delay_fall = (t_out_fall - t_edge_low) * 1e12
  let irun = -i_avg * 1e6
  echo "delay_rise_ps_cm$&cm_mv = $&delay_rise"
  echo "delay_fall_ps_cm$&cm_mv = $&delay_fall"
  echo "i_vdd_ua_run_cm$&cm_mv = $&irun"
  if delay_rise gt const.delay_max
    let const.delay_max = delay_rise
  end
  if delay_fall gt const.delay_max
    let const.delay_max = delay_fall
  end
  let cm_mv = vc_high * 1000
  let delay_rise = (t_high_rise - t_edge_high) * 1e12
  let delay_fall = (t_high_fall - t_edge_low) * 1e12
  let irun = -i_high_avg * 1e6
  echo "delay_rise_ps_high_cm$&cm_mv = $&delay_rise"
  echo "delay_fall_ps_high_cm$&cm_mv = $&delay_fall"
  echo "i_vdd_ua_run_high_cm$&cm_mv = $&irun"
  if delay_rise gt const.delay_high_max
    let const.delay_high_max = delay_rise
  end
  if delay_fall gt const.delay_high_max
    let const.delay_high_max = delay_fall
  end
  destroy all
  let k = k + 1
end
echo "delay_ps = $&const.delay_max"
echo "delay_high_ps = $&const.delay_high_max"

* run the clock with en low
alterparam en_level = 0
alterparam vcm = 0.9
alterparam vcm_high = 1.3
reset
echo "running with en low"
tran 10p 200n 0 20p
meas tran i_off avg i(Vdd) from=100n to=200n
meas tran i_high_off avg i(Vdd_high) from=100n to=200n
meas tran out_max max v(out) from=20n to=200n
meas tran out_high_max max v(out_high) from=20n to=200n
let ioff = -i_off * 1e6
let ioff_high = -i_high_off * 1e6
echo "i_vdd_ua_en_low = $&ioff"
echo "i_vdd_ua_en_low_high = $&ioff_high"
echo "out_max_v_en_low = $&out_max"
echo "out_high_max_v_en_low = $&out_high_max"
.endc
.end
