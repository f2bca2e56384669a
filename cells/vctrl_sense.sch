v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl sense filter} -220 -200 0 0 0.5 0.5 {}
T {200 kOhm, 100 ns with C1
the 62.5 MHz comparator kick
reaches vctrl 40 times weaker
a vhi crossing still trips in 0.2 us} -210 30 0 0 0.2 0.2 {}
T {0.5 pF, comparator edge charge
in 33 mV steps, under 1 mV of trip
shift, 0.2 pF on vctrl at crossover} 350 30 0 0 0.2 0.2 {}
N -220 0 -30 0 {lab=vctrl}
N 30 0 520 0 {lab=sense}
N 240 0 240 30 {lab=sense}
N 0 20 0 140 {lab=vss}
N 240 90 240 140 {lab=vss}
N -220 140 240 140 {lab=vss}
C {ipin.sym} -220 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} 520 0 0 0 {name=p2 lab=sense}
C {iopin.sym} -220 140 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 3 0 {name=R1 L=193.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 60 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
