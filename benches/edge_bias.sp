Bias currents of the edge decks
* The pump's and the divider's bias currents and vmid at the operating point, each into its
* own load, for the edge decks to take as ideal sources.

.param vc=0.79

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
xbias icp_out idiv_out idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* pump with its switches off, divider bias
vsicp icp_out icp 0
vsidiv idiv_out idiv 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc vctrl 0 {vc}
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp
xdiv2bias idiv div_bias en vdd 0 div2_bias

.control
set num_threads=1
op
echo edge_icp_a = $&i(vsicp)
echo edge_idiv_a = $&i(vsidiv)
echo edge_vmid_v = $&v(vmid)
.endc
.end
