* pfd reset pulse width with ref and fb in phase
* ref and fb come from 50 ps pulses through kit inverters, and the outputs carry the pump's
* switch gates (modelled here by a pump instance at vctrl 0.85 V).

.param tper=8n

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vrst rst_n 0 {vdd}
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* clocks through kit inverters
vref refs 0 PULSE({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
vfb fbs 0 PULSE({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xifb fbs 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
vc vctrl 0 0.85
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp

.control
set num_threads=1
echo "pfd_reset: ref and fb in phase, 6 cycles"
tran 2p 50n
let half = v(vdd)[0] / 2
meas tran t_up_rise when v(xpfd.qu)=$&half td=24n rise=1
meas tran t_up_fall when v(xpfd.qu)=$&half td=24n fall=1
meas tran t_dn_rise when v(xpfd.qd)=$&half td=24n rise=1
meas tran t_dn_fall when v(xpfd.qd)=$&half td=24n fall=1
meas tran t_rb_fall when v(xpfd.rb)=$&half td=24n fall=1
meas tran t_rb_rise when v(xpfd.rb)=$&half td=24n rise=1
meas tran t_pu_rise when v(up)=$&half td=24n rise=1
meas tran t_pu_fall when v(up)=$&half td=24n fall=1
meas tran t_pub_fall when v(upb)=$&half td=24n fall=1
meas tran t_pub_rise when v(upb)=$&half td=24n rise=1
meas tran t_pd_rise when v(dn)=$&half td=24n rise=1
meas tran t_pd_fall when v(dn)=$&half td=24n fall=1
meas tran t_pdb_fall when v(dnb)=$&half td=24n fall=1
let reset_pulse_ps = 1e12 * (t_rb_rise - t_rb_fall)
let up_pulse_ps = 1e12 * (t_pu_fall - t_pu_rise)
let dn_pulse_ps = 1e12 * (t_pd_fall - t_pd_rise)
let upb_pulse_ps = 1e12 * (t_pub_rise - t_pub_fall)
let up_skew_ps = 1e12 * (t_pub_fall - t_pu_rise)
let dn_skew_ps = 1e12 * (t_pdb_fall - t_pd_rise)
let updn_skew_ps = 1e12 * (t_pd_rise - t_pu_rise)
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_pulse_ps = $&up_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "upb_pulse_ps = $&upb_pulse_ps"
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "updn_skew_ps = $&updn_skew_ps"

* hold in reset
alter vrst dc=0
tran 2p 20n
meas tran up_held_max_v max v(up) from=5n to=20n
meas tran dn_held_max_v max v(dn) from=5n to=20n
.endc
.end
