v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO varactor} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vb1}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=vb2}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=vb3}
C {iopin.sym} -400 10 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP1 model=cap_mim_m3_1 W=20.8 L=20.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp1}
T {coupling, five times varactor Cmax} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MVP1
L=0.5
W=32.4
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=gp1}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {window low end, centred below vc1 by the bias diode's low threshold} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=RGP1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vb1}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=gp1}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
T {gate bias, far above gate impedance} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CCN1 model=cap_mim_m3_1 W=20.8 L=20.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=gn1}
T {coupling, five times varactor Cmax} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MVN1
L=0.5
W=32.4
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 1020 0 0 0 {name=l13 lab=gn1}
C {lab_pin.sym} 1060 30 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=vss}
T {window low end, centred below vc1 by the bias diode's low threshold} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RGN1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 lab=vb1}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=gn1}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=vss}
T {gate bias, far above gate impedance} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CCP2 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=gp2}
T {coupling, five times varactor Cmax} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MVP2
L=0.5
W=15.6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -30 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=gp2}
C {lab_pin.sym} 1840 30 0 0 {name=l23 lab=vctrl}
C {lab_pin.sym} 1840 0 0 0 {name=l24 lab=vss}
T {window middle, sized to fill the gap between the outer sections} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 0 0 0 {name=RGP2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l25 lab=vb2}
C {lab_pin.sym} 2080 30 0 0 {name=l26 lab=gp2}
C {lab_pin.sym} 2060 0 0 0 {name=l27 lab=vss}
T {gate bias, far above gate impedance} 2110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 0 0 0 {name=CCN2 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 2340 30 0 0 {name=l29 lab=gn2}
T {coupling, five times varactor Cmax} 2370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MVN2
L=0.5
W=15.6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=gn2}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=vctrl}
C {lab_pin.sym} 20 200 0 0 {name=l33 lab=vss}
T {window middle, sized to fill the gap between the outer sections} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=RGN2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 0 {name=l34 lab=vb2}
C {lab_pin.sym} 260 230 0 0 {name=l35 lab=gn2}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=vss}
T {gate bias, far above gate impedance} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CCP3 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 520 230 0 0 {name=l38 lab=gp3}
T {coupling, five times varactor Cmax} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MVP3
L=0.5
W=40.8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 760 200 0 0 {name=l40 lab=gp3}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 800 200 0 0 {name=l42 lab=vss}
T {window high end, low threshold lifts its centre about 0.15 V above vc3} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 200 0 0 {name=RGP3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l43 lab=vb3}
C {lab_pin.sym} 1040 230 0 0 {name=l44 lab=gp3}
C {lab_pin.sym} 1020 200 0 0 {name=l45 lab=vss}
T {gate bias, far above gate impedance} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CCN3 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1300 230 0 0 {name=l47 lab=gn3}
T {coupling, five times varactor Cmax} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MVN3
L=0.5
W=40.8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 170 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 1540 200 0 0 {name=l49 lab=gn3}
C {lab_pin.sym} 1580 230 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=vss}
T {window high end, low threshold lifts its centre about 0.15 V above vc3} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 200 0 0 {name=RGN3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 170 0 0 {name=l52 lab=vb3}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=gn3}
C {lab_pin.sym} 1800 200 0 0 {name=l54 lab=vss}
T {gate bias, far above gate impedance} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CH1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l55 lab=vb1}
C {lab_pin.sym} 0 430 0 0 {name=l56 lab=vss}
T {7 pF hold against the start-up dip, for the larger varactor} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CH2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l57 lab=vb2}
C {lab_pin.sym} 260 430 0 0 {name=l58 lab=vss}
T {7 pF hold against the start-up dip, for the larger varactor} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=CH3 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l59 lab=vb3}
C {lab_pin.sym} 520 430 0 0 {name=l60 lab=vss}
T {7 pF hold against the start-up dip, for the larger varactor} 550 440 0 0 0.2 0.2 {}
