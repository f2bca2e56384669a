Pump and filter noise into vctrl with up and down both on
* up and down are on together, as in lock during the detector's reset pulse; vctrl is held at
* vmid by a source whose current, turned into a voltage, is the noise output

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* switch drive through kit inverters, both switches to vctrl
vpa pa 0 0
vpb pb 0 {vdd}
xiup pa 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiupb pb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xidn pa 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb pb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp

* filter and the comparators' sense filter on vctrl, whose other end holds at the comparator inputs
xfilter vctrl 0 loop_filter
xsense vctrl sense 0 vctrl_sense

* vctrl held at the lock point
.param vc=0.85
vhold vctrl 0 {vc}
hsense isense 0 vhold 1

* varactors on their biases, tank held at its common mode; the mean of their six gates gives
* the varactors' frequency noise
vtank tank 0 0.55
xvar tank tank vctrl vb1 vb2 vb3 0 vco_varactor
evb vbmean 0 poly(6) xvar.gp1 0 xvar.gp2 0 xvar.gp3 0 xvar.gn1 0 xvar.gn2 0 xvar.gn3 0
+ 0 0.166667 0.166667 0.166667 0.166667 0.166667 0.166667

vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k

.control
set num_threads=1
op
let vctrl_v = v(vctrl)
echo "vctrl_v = $&vctrl_v"
noise v(isense) vin dec 4 1e3 1e9
setplot noise1
let pump_noise_1mhz = onoise_spectrum[12]
echo "pump_noise_1mhz_a = $&pump_noise_1mhz"
.endc
.end
