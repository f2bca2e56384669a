Comparator offset, delay and supply current
.param vcm=0.9 span=0.02 ramp=2u en_level={vdd}

* feed the cell apart from the clock driver
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {en_level}

* drive the 62.5 MHz clock through a kit inverter, rising at 8 ns + k 16 ns
Vck ckin 0 PULSE({vdd} 0 8n 30p 30p 7.97n 16n)
Xdrv ckin 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2

* ramp the input up, step it 10 mV down and up for the delay, then ramp it down
Vp srcp 0 PWL(0 {vcm-span/2} {ramp} {vcm+span/2} {ramp+1p} {vcm-0.005} {ramp+16n} {vcm-0.005} {ramp+16.001n} {vcm+0.005} {ramp+40n} {vcm+0.005} {ramp+41n} {vcm+span/2} {2*ramp+41n} {vcm-span/2})
Vn srcn 0 PWL(0 {vcm+span/2} {ramp} {vcm-span/2} {ramp+1p} {vcm+0.005} {ramp+16n} {vcm+0.005} {ramp+16.001n} {vcm-0.005} {ramp+40n} {vcm-0.005} {ramp+41n} {vcm-span/2} {2*ramp+41n} {vcm+span/2})

* give each input a source of 1 kOhm and 50 fF
Rp srcp inp 1k
Rn srcn inn 1k
Cp inp 0 50f
Cn inn 0 50f

Xdut inp inn clk out en vdd 0 comp

* load the output as a logic input
Cload out 0 5f

* trap and looser tolerances stop on a clock edge at ss with a tiny time step,
* and a step above 20 ps gives false decisions at ff
.option method=gear reltol=1e-4
.control
set num_threads=1
let cms = vector(5)
let cms[0] = 0.35
let cms[1] = 0.40
let cms[2] = 0.90
let cms[3] = 1.30
let cms[4] = 1.35
let k = 0
let delay_max = 0
while k < 5
  let vc = cms[k]
  alterparam vcm = $&vc
  reset
  echo "running input common mode $&vc V"
  tran 10p 4.05u 0 20p
  meas tran t_trip when v(out)=0.9 rise=1 from=40n
  meas tran vp_trip find v(srcp) at=t_trip
  meas tran vn_trip find v(srcn) at=t_trip
  let vd_trip = vp_trip - vn_trip

  * take the middle of the last clock step of each ramp (2 span over ramp, per 16 ns)
  let step = 0.04*16e-9/2e-6
  let trip_up = vd_trip - step/2
  meas tran t_trip_down when v(out)=0.9 fall=1 from=2.05u
  meas tran vp_down find v(srcp) at=t_trip_down
  meas tran vn_down find v(srcn) at=t_trip_down
  let trip_down = vp_down - vn_down + step/2
  let offset_mv = (trip_up + trip_down)/2*1000
  let hysteresis_mv = (trip_up - trip_down)*1000
  meas tran t_edge_low when v(clk)=0.9 rise=1 from=2.0001u
  meas tran t_out_fall when v(out)=0.9 fall=1 from=2.0001u
  meas tran t_edge_high when v(clk)=0.9 rise=1 from=2.017u
  meas tran t_out_rise when v(out)=0.9 rise=1 from=2.017u
  meas tran i_avg avg i(Vdd) from=100n to=2u
  let cm_mv = vc*1000
  let delay_rise = (t_out_rise - t_edge_high)*1e12
  let delay_fall = (t_out_fall - t_edge_low)*1e12
  let irun = -i_avg*1e6
  echo "offset_mv_cm$&cm_mv = $&offset_mv"
  echo "hysteresis_mv_cm$&cm_mv = $&hysteresis_mv"
  echo "delay_rise_ps_cm$&cm_mv = $&delay_rise"
  echo "delay_fall_ps_cm$&cm_mv = $&delay_fall"
  echo "i_vdd_ua_run_cm$&cm_mv = $&irun"
  if delay_rise > const.delay_max
    let const.delay_max = delay_rise
  end
  if delay_fall > const.delay_max
    let const.delay_max = delay_fall
  end
  destroy all
  let k = k + 1
end
echo "delay_ps = $&const.delay_max"

* run the clock with en low
alterparam en_level = 0
alterparam vcm = 0.9
reset
echo "running with en low"
tran 10p 200n 0 20p
meas tran i_off avg i(Vdd) from=100n to=200n
meas tran out_max max v(out) from=20n to=200n
let ioff = -i_off*1e6
echo "i_vdd_ua_en_low = $&ioff"
echo "out_max_v_en_low = $&out_max"
.endc
.end
