* bias output levels and currents
* Each current output ends in its consumer's input diode: nfet_01v8 for the pump, divider and
* detector, and for the oscillator the core's pfet_01v8_lvt reference diode at vdd.

.param vco_diode_w=6 vco_diode_l=0.35

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* consumer diodes, with zero-volt sources to read the currents
vicp icp icp_d 0
vidiv idiv idiv_d 0
videt idet idet_d 0
vivco ivco_d ibias_vco 0
xdcp icp_d icp_d 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddiv idiv_d idiv_d 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet_d idet_d 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1
xdvco ivco_d ivco_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W={vco_diode_w} L={vco_diode_l}

.control
set num_threads=1
op
let supply = v(vdd)
echo "bias operating point at vdd = $&supply"
print supply
let i_cp_ua = i(vicp) * 1e6
let i_div_ua = i(vidiv) * 1e6
let i_det_ua = i(videt) * 1e6
let ibias_vco_ua = i(vivco) * 1e6
let vco_port_v = v(ibias_vco)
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
print i_cp_ua i_div_ua i_det_ua ibias_vco_ua vco_port_v vmid_v vref_v vlo_v vhi_v vb1_v vb2_v vb3_v vc1_v vc2_v vc3_v i_supply_ua vb_headroom_v

* sensitivity to the supply, 10 mV either side
let vlow = supply - 0.01
let vhigh = supply + 0.01
dc vsup $&vlow $&vhigh 0.01
let ivco = i(vivco)
let ibias_vco_pct_per_v = 100 * (ivco[2] - ivco[0]) / (ivco[1] * 0.02)
let vb1_v_per_v = (v(vb1)[2] - v(vb1)[0]) / 0.02
let vb2_v_per_v = (v(vb2)[2] - v(vb2)[0]) / 0.02
let vb3_v_per_v = (v(vb3)[2] - v(vb3)[0]) / 0.02
print ibias_vco_pct_per_v vb1_v_per_v vb2_v_per_v vb3_v_per_v

* check standby
alter ven dc=0
op
let off_supply_ua = -i(vsup) * 1e6
let off_vb_max_v = max(v(vb1), max(v(vb2), v(vb3)))
let off_icp_ua = i(vicp) * 1e6
let off_ivco_ua = i(vivco) * 1e6
print off_supply_ua off_vb_max_v off_icp_ua off_ivco_ua
.endc
.end
