v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=23.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
T {5.7 kOhm series resistor} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=vss}
T {C1 58 pF, 32 plates} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1b model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l6 lab=zero}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=vss}
T {C1 58 pF, 32 plates} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C1c model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l8 lab=zero}
C {lab_pin.sym} 1080 30 0 0 {name=l9 lab=vss}
T {C1 58 pF, 32 plates} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2 model=cap_mim_m3_1 W=21.6 L=21.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 1440 30 0 0 {name=l11 lab=vss}
T {C2 0.95 pF, one plate} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1d model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l12 lab=zero}
C {lab_pin.sym} 0 330 0 0 {name=l13 lab=vss}
T {C1 58 pF, 32 plates} 40 340 0 0 0.2 0.2 {}
T {Sized for the measured 0.45 to 0.47 pF besides C2 on vctrl and the detector-and-pump gain of 400 to 633 uA measured into this filter and the oscillator's vctrl load over the corners: crossover 1.55 to 2.9 MHz, -3 dB 2.2 to 4.35 MHz, phase margin 63 deg or more with the half-period sampling delay, at tt, ss and ff} 0 -340 0 0 0.2 0.2 {}
