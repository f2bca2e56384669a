v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl sense filter} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=sense}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=193.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sense}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
T {200 kOhm, 100 ns with C1: the comparators' 62.5 MHz kick reaches vctrl 40 times weaker, and a crossing of vhi still trips within 0.2 us} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l4 lab=sense}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=vss}
T {0.5 pF takes both comparators' edge charge in 33 mV steps, which move the trip level under 1 mV, and adds only 0.2 pF to vctrl at the loop's crossover} 400 40 0 0 0.2 0.2 {}
