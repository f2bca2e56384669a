Pump and filter noise into vctrl at lock, sources steered to the dump node
* Between the detector's reset pulses the sources run into the dump node, and the replica
* loop holds it at vctrl and balances up against down. This is that state with vctrl held at
* the lock point by a source. The current that the sources put into the dump node is what
* they put into vctrl during the reset pulse, when the gates still hold their values.

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* switch drive through kit inverters, both switches to the dump node
vpa pa 0 {vdd}
vpb pb 0 0
xiup pa 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiupb pb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xidn pa 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb pb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* the pump with each dump switch's drain on a port of its own, so that the bench can sense
* the current that each source puts into the dump node
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 dump dump_up dump_dn cp_sensed
vsenseup dump_up dump 0
vsensedn dump_dn dump 0
hnet inet 0 poly(2) vsenseup vsensedn 0 1 1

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

* sensed pump
