v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter (format example, to be redrawn)} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
T {placeholder length} 30 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 100 -70 0 0 {name=l5 lab=vss}
