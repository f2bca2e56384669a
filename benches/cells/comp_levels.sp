Comparator offsets at their own levels
.param span=0.16 ramp=1.2u tstart=0.1u vref_op=0.9 vhi_op=1.29 vlo_op=0.395
.param vco_diode_w=6 vco_diode_l=0.35

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xdcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1
xdvco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W={vco_diode_w} L={vco_diode_l}

* 62.5 MHz logic clock through a kit inverter, rising at 8 ns + k 16 ns
vck ckin 0 pulse({vdd} 0 8n 30p 30p 7.97n 16n)
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* differential ramp, up over ramp and back down, shared by the three comparators
vdiff diff 0 pwl(0 {-span / 2} {tstart} {-span / 2} {tstart + ramp} {span / 2} {tstart + 2 * ramp} {-span / 2})

* amplitude comparator about vref, upper about vhi, lower about vlo, in their product
* polarity, each input through 1 kOhm and 50 fF
bampp srcp_amp 0 v = {vref_op} + v(diff) / 2
bampn srcn_amp 0 v = {vref_op} - v(diff) / 2
bhighp srcp_high 0 v = {vhi_op} + v(diff) / 2
bhighn srcn_high 0 v = {vhi_op} - v(diff) / 2
blowp srcp_low 0 v = {vlo_op} + v(diff) / 2
blown srcn_low 0 v = {vlo_op} - v(diff) / 2
rampp srcp_amp inp_amp 1k
rampn srcn_amp inn_amp 1k
rhighp srcp_high inp_high 1k
rhighn srcn_high inn_high 1k
rlowp srcp_low inp_low 1k
rlown srcn_low inn_low 1k
campp inp_amp 0 50f
campn inn_amp 0 50f
chighp inp_high 0 50f
chighn inn_high 0 50f
clowp inp_low 0 50f
clown inn_low 0 50f

xcompamp inp_amp inn_amp clk out_amp en vdd 0 comp
xcomphigh inp_high inn_high clk out_high en vdd 0 comp_high
xcomplow inp_low inn_low clk out_low en vdd 0 comp
xloadamp out_amp 0 0 vdd vdd out_amp_b sky130_fd_sc_hd__inv_1
xloadhigh out_high 0 0 vdd vdd out_high_b sky130_fd_sc_hd__inv_1
xloadlow out_low 0 0 vdd vdd out_low_b sky130_fd_sc_hd__inv_1

* as in comp_offset: gear, and no step above 20 ps
.option method=gear reltol=1e-4
.csparam span_s = {span}
.csparam ramp_s = {ramp}
.csparam tstart_s = {tstart}

.control
set num_threads=1

* take the levels from the operating point
op
let vref_level = v(vref)
let vhi_level = v(vhi)
let vlo_level = v(vlo)
echo vref_op_v = $&vref_level
echo vhi_op_v = $&vhi_level
echo vlo_op_v = $&vlo_level
alterparam vref_op = $&vref_level
alterparam vhi_op = $&vhi_level
alterparam vlo_op = $&vlo_level
reset
destroy all

let t_top = tstart_s + ramp_s
let t_stop = tstart_s + 2 * ramp_s
tran 20p $&t_stop 0 20p
let half = v(vdd)[0] / 2
let step_mv = span_s / ramp_s * 16e-9 * 1000
echo ramp_step_mv = $&step_mv

* Each ramp's trip is the differential at the clock edge that set or cleared the output.
* The step before it did not switch, so the mean of the two trips is the offset and their
* difference the hysteresis, both within a step.
let t_quiet = tstart_s - 16e-9
foreach name amp high low
  meas tran start_$name max v(out_$name) from=$&t_quiet to=$&tstart_s
  meas tran peak_$name max v(out_$name) from=$&tstart_s to=$&t_top
  meas tran bottom_$name min v(out_$name) from=$&t_top to=$&t_stop
  let decided = (start_$name lt half) and (peak_$name gt half) and (bottom_$name lt half)
  echo decided_$name = $&decided
  if decided
    meas tran t_rise_$name when v(out_$name)=$&half rise=1 from=$&tstart_s to=$&t_top
    meas tran t_fall_$name when v(out_$name)=$&half fall=1 from=$&t_top to=$&t_stop
    let t_edge = 8e-9 + 16e-9 * floor((t_rise_$name - 8e-9) / 16e-9)
    meas tran up_$name find v(diff) at=$&t_edge
    let t_edge = 8e-9 + 16e-9 * floor((t_fall_$name - 8e-9) / 16e-9)
    meas tran down_$name find v(diff) at=$&t_edge
    let offset_mv = (up_$name + down_$name) / 2 * 1000
    let hysteresis_mv = (up_$name - down_$name) * 1000
    echo offset_mv_$name = $&offset_mv
    echo hysteresis_mv_$name = $&hysteresis_mv
  end
end
.endc
.end
