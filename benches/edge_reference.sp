Reference buffer and detector edges at lock
* ref and fb arrive in phase through the same source impedance and kit buffers, and the
* detector drives the pump's switches. The edge jitter bench reads the net on-time of the
* pump's output switches, upb low less dn high, in each reference period.

.param tper=8n tdelay=1n icp=50u vmid=0.85 vc=0.79

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vrst rst_n 0 {vdd}

* pump bias and vmid as the bias block gives them, read by the bench from edge_bias.sp
iicp vdd icp {icp}
vvmid vmid 0 {vmid}

* reference through a source impedance and the kit buffers of the loop bench
vrefsrc refsrc 0 pulse(0 {vdd} {tdelay} 100p 100p {tper/2-100p} {tper})
rrefsrc refsrc refin 50
xrefa refin 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
xrefb refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4

* feedback stand-in, the same path so that both edges arrive together
vfbsrc fbsrc 0 pulse(0 {vdd} {tdelay} 100p 100p {tper/2-100p} {tper})
rfbsrc fbsrc fbin 50
xfba fbin 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_2
xfbb fbb 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4

xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
vc vctrl 0 {vc}
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp

* noise
