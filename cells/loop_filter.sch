v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -200 -300 0 0 0.5 0.5 {}
T {Sized for 0.45 to 0.47 pF besides C2 on vctrl and a detector and pump gain
of 400 to 633 uA, measured into this filter and the oscillator's vctrl load.
Crossover 1.55 to 2.9 MHz, -3 dB 2.2 to 4.35 MHz, phase margin at least
63 deg with the half-period sampling delay, at tt, ss and ff.} -200 -190 0 0 0.2 0.2 {}
T {Shunt capacitor} -20 -60 0 0 0.3 0.3 {}
T {Series zero} 240 -60 0 0 0.3 0.3 {}
T {C2 0.95 pF, one plate} 30 120 0 0 0.2 0.2 {}
T {5.7 kOhm series resistor} 400 50 0 0 0.2 0.2 {}
T {C1 58 pF in four parts, 32 plates} 340 340 0 0 0.2 0.2 {}
N -200 0 260 0 {lab=vctrl}
N 0 0 0 30 {lab=vctrl}
N 260 0 260 30 {lab=vctrl}
N 260 90 260 150 {lab=zero}
N 260 150 860 150 {lab=zero}
N 260 150 260 180 {lab=zero}
N 460 150 460 180 {lab=zero}
N 660 150 660 180 {lab=zero}
N 860 150 860 180 {lab=zero}
N -200 320 860 320 {lab=vss}
N 0 90 0 320 {lab=vss}
N 260 240 260 320 {lab=vss}
N 460 240 460 320 {lab=vss}
N 660 240 660 320 {lab=vss}
N 860 240 860 320 {lab=vss}
C {iopin.sym} -200 0 0 1 {name=p1 lab=vctrl}
C {iopin.sym} -200 320 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 240 60 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 560 150 0 0 {name=l2 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C2 model=cap_mim_m3_1 W=21.6 L=21.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 60 0 0 {name=R1 L=23.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 210 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 210 0 0 {name=C1b model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 210 0 0 {name=C1c model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 210 0 0 {name=C1d model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
