v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO varactor} -180 -360 0 0 0.5 0.5 {}
T {Low section} -60 -200 0 0 0.3 0.3 {}
T {window low end,
centred below vc1 by the bias diode's low threshold} 240 -170 0 0 0.2 0.2 {}
T {Middle section} -60 240 0 0 0.3 0.3 {}
T {window middle,
sized to fill the gap between the outer sections} 240 270 0 0 0.2 0.2 {}
T {High section} -60 680 0 0 0.3 0.3 {}
T {window high end,
low threshold lifts its centre about 0.15 V above vc3} 240 710 0 0 0.2 0.2 {}
T {coupling, five times
varactor Cmax} -60 45 0 0 0.2 0.2 {}
T {gate bias, far above
gate impedance} 700 130 0 0 0.2 0.2 {}
T {7 pF hold against the start-up dip,
for the larger varactor} 560 175 0 0 0.2 0.2 {}
N -160 -160 -100 -160 {lab=outp}
N -100 -160 -100 0 {lab=outp}
N -100 0 -100 440 {lab=outp}
N -100 440 -100 880 {lab=outp}
N 960 -160 900 -160 {lab=outn}
N 900 -160 900 0 {lab=outn}
N 900 0 900 440 {lab=outn}
N 900 440 900 880 {lab=outn}
N -100 0 10 0 {lab=outp}
N 790 0 900 0 {lab=outn}
N 70 0 180 0 {lab=gp1}
N 180 0 220 0 {lab=gp1}
N 730 0 620 0 {lab=gn1}
N 620 0 580 0 {lab=gn1}
N 260 -30 260 -50 {lab=vctrl}
N 260 -50 400 -50 {lab=vctrl}
N 400 -50 540 -50 {lab=vctrl}
N 540 -50 540 -30 {lab=vctrl}
N 260 30 260 50 {lab=vctrl}
N 260 50 400 50 {lab=vctrl}
N 400 50 540 50 {lab=vctrl}
N 540 50 540 30 {lab=vctrl}
N 400 -50 400 50 {lab=vctrl}
N 400 -50 400 -80 {lab=vctrl}
N 400 -80 340 -80 {lab=vctrl}
N 180 30 180 0 {lab=gp1}
N 620 30 620 0 {lab=gn1}
N 80 120 180 120 {lab=vb1}
N 180 120 400 120 {lab=vb1}
N 400 120 620 120 {lab=vb1}
N 620 120 620 90 {lab=vb1}
N 180 90 180 120 {lab=vb1}
N 400 120 400 140 {lab=vb1}
N 400 200 400 220 {lab=vss}
N -100 440 10 440 {lab=outp}
N 790 440 900 440 {lab=outn}
N 70 440 180 440 {lab=gp2}
N 180 440 220 440 {lab=gp2}
N 730 440 620 440 {lab=gn2}
N 620 440 580 440 {lab=gn2}
N 260 410 260 390 {lab=vctrl}
N 260 390 400 390 {lab=vctrl}
N 400 390 540 390 {lab=vctrl}
N 540 390 540 410 {lab=vctrl}
N 260 470 260 490 {lab=vctrl}
N 260 490 400 490 {lab=vctrl}
N 400 490 540 490 {lab=vctrl}
N 540 490 540 470 {lab=vctrl}
N 400 390 400 490 {lab=vctrl}
N 400 390 400 360 {lab=vctrl}
N 400 360 340 360 {lab=vctrl}
N 180 470 180 440 {lab=gp2}
N 620 470 620 440 {lab=gn2}
N 80 560 180 560 {lab=vb2}
N 180 560 400 560 {lab=vb2}
N 400 560 620 560 {lab=vb2}
N 620 560 620 530 {lab=vb2}
N 180 530 180 560 {lab=vb2}
N 400 560 400 580 {lab=vb2}
N 400 640 400 660 {lab=vss}
N -100 880 10 880 {lab=outp}
N 790 880 900 880 {lab=outn}
N 70 880 180 880 {lab=gp3}
N 180 880 220 880 {lab=gp3}
N 730 880 620 880 {lab=gn3}
N 620 880 580 880 {lab=gn3}
N 260 850 260 830 {lab=vctrl}
N 260 830 400 830 {lab=vctrl}
N 400 830 540 830 {lab=vctrl}
N 540 830 540 850 {lab=vctrl}
N 260 910 260 930 {lab=vctrl}
N 260 930 400 930 {lab=vctrl}
N 400 930 540 930 {lab=vctrl}
N 540 930 540 910 {lab=vctrl}
N 400 830 400 930 {lab=vctrl}
N 400 830 400 800 {lab=vctrl}
N 400 800 340 800 {lab=vctrl}
N 180 910 180 880 {lab=gp3}
N 620 910 620 880 {lab=gn3}
N 80 1000 180 1000 {lab=vb3}
N 180 1000 400 1000 {lab=vb3}
N 400 1000 620 1000 {lab=vb3}
N 620 1000 620 970 {lab=vb3}
N 180 970 180 1000 {lab=vb3}
N 400 1000 400 1020 {lab=vb3}
N 400 1080 400 1100 {lab=vss}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=outp}
C {iopin.sym} 960 -160 0 0 {name=p2 lab=outn}
C {ipin.sym} 340 -80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 80 120 0 0 {name=p4 lab=vb1}
C {ipin.sym} 80 560 0 0 {name=p5 lab=vb2}
C {ipin.sym} 80 1000 0 0 {name=p6 lab=vb3}
C {iopin.sym} -160 -250 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 0 3 0 {name=CCP1 model=cap_mim_m3_1 W=20.8 L=20.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MVP1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 180 60 2 0 {name=RGP1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 1 1 {name=CCN1 model=cap_mim_m3_1 W=20.8 L=20.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 1 {name=MVN1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 620 60 2 1 {name=RGN1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 440 3 0 {name=CCP2 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 440 0 0 {name=MVP2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 180 500 2 0 {name=RGP2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 440 1 1 {name=CCN2 model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 1 {name=MVN2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 620 500 2 1 {name=RGN2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 880 3 0 {name=CCP3 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 880 0 0 {name=MVP3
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
C {sky130_fd_pr/res_high_po_0p35.sym} 180 940 2 0 {name=RGP3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 880 1 1 {name=CCN3 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 880 0 1 {name=MVN3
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
C {sky130_fd_pr/res_high_po_0p35.sym} 620 940 2 1 {name=RGN3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 170 0 0 {name=CH1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 610 0 0 {name=CH2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1050 0 0 {name=CH3 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_wire.sym} 180 0 0 0 {name=l1 lab=gp1}
C {lab_wire.sym} 620 0 0 1 {name=l2 lab=gn1}
C {lab_pin.sym} 260 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 400 220 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 200 60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 600 60 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 180 440 0 0 {name=l8 lab=gp2}
C {lab_wire.sym} 620 440 0 1 {name=l9 lab=gn2}
C {lab_pin.sym} 340 360 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 260 440 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 400 660 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 200 500 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 600 500 0 0 {name=l15 lab=vss}
C {lab_wire.sym} 180 880 0 0 {name=l16 lab=gp3}
C {lab_wire.sym} 620 880 0 1 {name=l17 lab=gn3}
C {lab_pin.sym} 340 800 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 260 880 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 400 1100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 200 940 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 940 0 0 {name=l23 lab=vss}
