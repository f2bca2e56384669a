* bias output levels and currents
* Each current output ends in an nfet_01v8 diode, standing in for the consumer's input diode.

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias icp idiv idet vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* consumer diodes, with zero-volt sources to read the currents
vicp icp icp_d 0
vidiv idiv idiv_d 0
videt idet idet_d 0
xdcp icp_d icp_d 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddiv idiv_d idiv_d 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet_d idet_d 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

.control
set num_threads=1
op
let supply = v(vdd)
echo "bias operating point at vdd = $&supply"
print supply
let i_cp_ua = i(vicp) * 1e6
let i_div_ua = i(vidiv) * 1e6
let i_det_ua = i(videt) * 1e6
let vmid_v = v(vmid)
let vref_v = v(vref)
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vb3_v = v(vb3)
let vc1_v = v(xbias.vc1)
let vc2_v = v(xbias.vc2)
let vc3_v = v(xbias.vc3)
let i_supply_ua = -i(vsup) * 1e6
let vb_headroom_v = supply - max(vb3_v, max(vb1_v, vb2_v))
print i_cp_ua i_div_ua i_det_ua vmid_v vref_v vlo_v vhi_v vb1_v vb2_v vb3_v vc1_v vc2_v vc3_v i_supply_ua vb_headroom_v

* check standby
alter ven dc=0
op
let off_supply_ua = -i(vsup) * 1e6
let off_vb_max_v = max(v(vb1), max(v(vb2), v(vb3)))
let off_icp_ua = i(vicp) * 1e6
print off_supply_ua off_vb_max_v off_icp_ua
.endc
.end
