* pfd with one input stopped
* Each input toggles for two cycles and then stops low at the detector, and the other input keeps
* running. The pulse of the running side must stay on from its next edge, with the other side off.

.param tper=8n

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vrst rst_n 0 PWL(0 0 0.5n 0 0.55n {vdd})
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* running clock and a clock that stops after two cycles, through kit inverters
vrun runs 0 PULSE({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
vstop stops 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 4.95n 0 5n {vdd} 9n {vdd} 9.05n 0 12.95n 0 13n {vdd})
xirun runs 0 0 vdd vdd run sky130_fd_sc_hd__inv_1
xistop stops 0 0 vdd vdd stop sky130_fd_sc_hd__inv_1

* ref runs and fb stops in the first detector, the other way round in the second
xpfdup run stop rst_n up1 upb1 dn1 dnb1 vdd 0 pfd
xpfddn stop run rst_n up2 upb2 dn2 dnb2 vdd 0 pfd
vc vctrl 0 0.85
xcp up1 upb1 dn1 dnb1 icp preset vmid en vctrl vdd 0 cp
xcpb up2 upb2 dn2 dnb2 icp2 preset vmid en vctrl vdd 0 cp
xbias2 icp2 idiv2 idet2 ibias_vco2 vmid2 vref2 vlo2 vhi2 vb12 vb22 vb32 en vdd 0 bias
xddiv2 idiv2 idiv2 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet2 idet2 idet2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

.control
set num_threads=1
echo "pfd_missing_edge: one input stopped after two cycles, 5 more cycles"
tran 5p 60n
meas tran up_on_min_v min v(up1) from=20n to=60n
meas tran upb_on_max_v max v(upb1) from=20n to=60n
meas tran dn_off_max_v max v(dn1) from=20n to=60n
meas tran dn_on_min_v min v(dn2) from=20n to=60n
meas tran dnb_on_max_v max v(dnb2) from=20n to=60n
meas tran up_off_max_v max v(up2) from=20n to=60n
.endc
.end
