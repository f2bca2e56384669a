v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO switched capacitor bank} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=band4}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=band3}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=band2}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=band1}
C {iopin.sym} -400 10 0 0 {name=p7 lab=band0}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CFX model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
T {fixed share, sets top band at 4.5 GHz} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CP0 model=cap_mim_m3_1 W=4.36 L=4.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=sa0}
T {1 unit bank step} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CN0 model=cap_mim_m3_1 W=4.36 L=4.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=sb0}
T {1 unit bank step} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MSW0
L=0.15
W=10
nf=1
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
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=sa0}
C {lab_pin.sym} 760 0 0 0 {name=l8 lab=band0}
C {lab_pin.sym} 800 30 0 0 {name=l9 lab=sb0}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=vss}
T {switch Q well above coil Q} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=RA0 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 lab=sa0}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=bandb0}
C {lab_pin.sym} 1020 0 0 0 {name=l13 lab=vss}
T {off bias, far above tank impedance} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RB0 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 lab=sb0}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=bandb0}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {off bias, far above tank impedance} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MIP0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 30 0 0 {name=l17 lab=bandn0}
C {lab_pin.sym} 1540 0 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 1580 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=vdd}
T {band bit inverter} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MIN0
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1840 -30 0 0 {name=l21 lab=bandn0}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 1840 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l24 lab=vss}
T {band bit inverter} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MFB0
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 2100 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l26 lab=bandn0}
C {lab_pin.sym} 2100 30 0 0 {name=l27 lab=bandb0}
C {lab_pin.sym} 2100 0 0 0 {name=l28 lab=vss}
T {off bias one Vt below vdd} 2110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MPD0
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 2360 -30 0 0 {name=l29 lab=bandb0}
C {lab_pin.sym} 2320 0 0 0 {name=l30 lab=band0}
C {lab_pin.sym} 2360 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l32 lab=vss}
T {on bias to ground} 2370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CP1 model=cap_mim_m3_1 W=4.36 L=4.36 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=sa1}
T {2 unit bank step} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=CN1 model=cap_mim_m3_1 W=4.36 L=4.36 MF=2 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 260 230 0 0 {name=l36 lab=sb1}
T {2 unit bank step} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MSW1
L=0.15
W=20
nf=2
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
C {lab_pin.sym} 540 170 0 0 {name=l37 lab=sa1}
C {lab_pin.sym} 500 200 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 540 230 0 0 {name=l39 lab=sb1}
C {lab_pin.sym} 540 200 0 0 {name=l40 lab=vss}
T {switch Q well above coil Q} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 200 0 0 {name=RA1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l41 lab=sa1}
C {lab_pin.sym} 780 230 0 0 {name=l42 lab=bandb1}
C {lab_pin.sym} 760 200 0 0 {name=l43 lab=vss}
T {off bias, far above tank impedance} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 200 0 0 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l44 lab=sb1}
C {lab_pin.sym} 1040 230 0 0 {name=l45 lab=bandb1}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=vss}
T {off bias, far above tank impedance} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MIP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=bandn1}
C {lab_pin.sym} 1280 200 0 0 {name=l48 lab=band1}
C {lab_pin.sym} 1320 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l50 lab=vdd}
T {band bit inverter} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MIN1
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1580 170 0 0 {name=l51 lab=bandn1}
C {lab_pin.sym} 1540 200 0 0 {name=l52 lab=band1}
C {lab_pin.sym} 1580 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=vss}
T {band bit inverter} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MFB1
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1840 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1800 200 0 0 {name=l56 lab=bandn1}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=bandb1}
C {lab_pin.sym} 1840 200 0 0 {name=l58 lab=vss}
T {off bias one Vt below vdd} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MPD1
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 2100 170 0 0 {name=l59 lab=bandb1}
C {lab_pin.sym} 2060 200 0 0 {name=l60 lab=band1}
C {lab_pin.sym} 2100 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2100 200 0 0 {name=l62 lab=vss}
T {on bias to ground} 2110 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 200 0 0 {name=CP2 model=cap_mim_m3_1 W=4.36 L=4.36 MF=4 spiceprefix=X}
C {lab_pin.sym} 2340 170 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 2340 230 0 0 {name=l64 lab=sa2}
T {4 unit bank step} 2370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CN2 model=cap_mim_m3_1 W=4.36 L=4.36 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 0 430 0 0 {name=l66 lab=sb2}
T {4 unit bank step} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MSW2
L=0.15
W=40
nf=4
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
C {lab_pin.sym} 280 370 0 0 {name=l67 lab=sa2}
C {lab_pin.sym} 240 400 0 0 {name=l68 lab=band2}
C {lab_pin.sym} 280 430 0 0 {name=l69 lab=sb2}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=vss}
T {switch Q well above coil Q} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 400 0 0 {name=RA2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 370 0 0 {name=l71 lab=sa2}
C {lab_pin.sym} 520 430 0 0 {name=l72 lab=bandb2}
C {lab_pin.sym} 500 400 0 0 {name=l73 lab=vss}
T {off bias, far above tank impedance} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 400 0 0 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 370 0 0 {name=l74 lab=sb2}
C {lab_pin.sym} 780 430 0 0 {name=l75 lab=bandb2}
C {lab_pin.sym} 760 400 0 0 {name=l76 lab=vss}
T {off bias, far above tank impedance} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MIP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 430 0 0 {name=l77 lab=bandn2}
C {lab_pin.sym} 1020 400 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 1060 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l80 lab=vdd}
T {band bit inverter} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MIN2
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1320 370 0 0 {name=l81 lab=bandn2}
C {lab_pin.sym} 1280 400 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 1320 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l84 lab=vss}
T {band bit inverter} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MFB2
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1580 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l86 lab=bandn2}
C {lab_pin.sym} 1580 430 0 0 {name=l87 lab=bandb2}
C {lab_pin.sym} 1580 400 0 0 {name=l88 lab=vss}
T {off bias one Vt below vdd} 1590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MPD2
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1840 370 0 0 {name=l89 lab=bandb2}
C {lab_pin.sym} 1800 400 0 0 {name=l90 lab=band2}
C {lab_pin.sym} 1840 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l92 lab=vss}
T {on bias to ground} 1850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 400 0 0 {name=CP3 model=cap_mim_m3_1 W=4.36 L=4.36 MF=8 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2080 430 0 0 {name=l94 lab=sa3}
T {8 unit bank step} 2110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 400 0 0 {name=CN3 model=cap_mim_m3_1 W=4.36 L=4.36 MF=8 spiceprefix=X}
C {lab_pin.sym} 2340 370 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 2340 430 0 0 {name=l96 lab=sb3}
T {8 unit bank step} 2370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSW3
L=0.15
W=80
nf=8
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
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=sa3}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=band3}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=sb3}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {switch Q well above coil Q} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 600 0 0 {name=RA3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 570 0 0 {name=l101 lab=sa3}
C {lab_pin.sym} 260 630 0 0 {name=l102 lab=bandb3}
C {lab_pin.sym} 240 600 0 0 {name=l103 lab=vss}
T {off bias, far above tank impedance} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 600 0 0 {name=RB3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l104 lab=sb3}
C {lab_pin.sym} 520 630 0 0 {name=l105 lab=bandb3}
C {lab_pin.sym} 500 600 0 0 {name=l106 lab=vss}
T {off bias, far above tank impedance} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MIP3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 630 0 0 {name=l107 lab=bandn3}
C {lab_pin.sym} 760 600 0 0 {name=l108 lab=band3}
C {lab_pin.sym} 800 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l110 lab=vdd}
T {band bit inverter} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MIN3
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1060 570 0 0 {name=l111 lab=bandn3}
C {lab_pin.sym} 1020 600 0 0 {name=l112 lab=band3}
C {lab_pin.sym} 1060 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l114 lab=vss}
T {band bit inverter} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MFB3
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1320 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l116 lab=bandn3}
C {lab_pin.sym} 1320 630 0 0 {name=l117 lab=bandb3}
C {lab_pin.sym} 1320 600 0 0 {name=l118 lab=vss}
T {off bias one Vt below vdd} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MPD3
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1580 570 0 0 {name=l119 lab=bandb3}
C {lab_pin.sym} 1540 600 0 0 {name=l120 lab=band3}
C {lab_pin.sym} 1580 630 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l122 lab=vss}
T {on bias to ground} 1590 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 600 0 0 {name=CP4 model=cap_mim_m3_1 W=4.36 L=4.36 MF=16 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 1820 630 0 0 {name=l124 lab=sa4}
T {16 unit bank step} 1850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 600 0 0 {name=CN4 model=cap_mim_m3_1 W=4.36 L=4.36 MF=16 spiceprefix=X}
C {lab_pin.sym} 2080 570 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 2080 630 0 0 {name=l126 lab=sb4}
T {16 unit bank step} 2110 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MSW4
L=0.15
W=160
nf=16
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
C {lab_pin.sym} 2360 570 0 0 {name=l127 lab=sa4}
C {lab_pin.sym} 2320 600 0 0 {name=l128 lab=band4}
C {lab_pin.sym} 2360 630 0 0 {name=l129 lab=sb4}
C {lab_pin.sym} 2360 600 0 0 {name=l130 lab=vss}
T {switch Q well above coil Q} 2370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RA4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l131 lab=sa4}
C {lab_pin.sym} 0 830 0 0 {name=l132 lab=bandb4}
C {lab_pin.sym} -20 800 0 0 {name=l133 lab=vss}
T {off bias, far above tank impedance} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 800 0 0 {name=RB4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l134 lab=sb4}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=bandb4}
C {lab_pin.sym} 240 800 0 0 {name=l136 lab=vss}
T {off bias, far above tank impedance} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MIP4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 830 0 0 {name=l137 lab=bandn4}
C {lab_pin.sym} 500 800 0 0 {name=l138 lab=band4}
C {lab_pin.sym} 540 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l140 lab=vdd}
T {band bit inverter} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MIN4
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 800 770 0 0 {name=l141 lab=bandn4}
C {lab_pin.sym} 760 800 0 0 {name=l142 lab=band4}
C {lab_pin.sym} 800 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l144 lab=vss}
T {band bit inverter} 810 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MFB4
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1060 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l146 lab=bandn4}
C {lab_pin.sym} 1060 830 0 0 {name=l147 lab=bandb4}
C {lab_pin.sym} 1060 800 0 0 {name=l148 lab=vss}
T {off bias one Vt below vdd} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MPD4
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 1320 770 0 0 {name=l149 lab=bandb4}
C {lab_pin.sym} 1280 800 0 0 {name=l150 lab=band4}
C {lab_pin.sym} 1320 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l152 lab=vss}
T {on bias to ground} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MGA4
L=0.15
W=20
nf=2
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
C {lab_pin.sym} 20 970 0 0 {name=l153 lab=sa4}
C {lab_pin.sym} -20 1000 0 0 {name=l154 lab=band4}
C {lab_pin.sym} 20 1030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l156 lab=vss}
T {holds the on switch's node near ground against the tank's 2f common mode} 10 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MGB4
L=0.15
W=20
nf=2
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
C {lab_pin.sym} 280 970 0 0 {name=l157 lab=sb4}
C {lab_pin.sym} 240 1000 0 0 {name=l158 lab=band4}
C {lab_pin.sym} 280 1030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l160 lab=vss}
T {holds the on switch's node near ground against the tank's 2f common mode} 270 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MGA3
L=0.15
W=10
nf=1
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
C {lab_pin.sym} 540 970 0 0 {name=l161 lab=sa3}
C {lab_pin.sym} 500 1000 0 0 {name=l162 lab=band3}
C {lab_pin.sym} 540 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l164 lab=vss}
T {holds the on switch's node near ground against the tank's 2f common mode} 530 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MGB3
L=0.15
W=10
nf=1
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
C {lab_pin.sym} 800 970 0 0 {name=l165 lab=sb3}
C {lab_pin.sym} 760 1000 0 0 {name=l166 lab=band3}
C {lab_pin.sym} 800 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l168 lab=vss}
T {holds the on switch's node near ground against the tank's 2f common mode} 790 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 30 1400 0 0 {name=RBL0 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 30 1370 0 0 {name=lbl0a lab=bandb0}
C {lab_pin.sym} 30 1430 0 0 {name=lbl0b lab=vss}
C {lab_pin.sym} 10 1400 0 0 {name=lbl0c lab=vss}
T {off level bleeder, keeps the follower out of its slow tail} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 290 1400 0 0 {name=RBL1 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 290 1370 0 0 {name=lbl1a lab=bandb1}
C {lab_pin.sym} 290 1430 0 0 {name=lbl1b lab=vss}
C {lab_pin.sym} 270 1400 0 0 {name=lbl1c lab=vss}
T {off level bleeder, keeps the follower out of its slow tail} 320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 550 1400 0 0 {name=RBL2 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 550 1370 0 0 {name=lbl2a lab=bandb2}
C {lab_pin.sym} 550 1430 0 0 {name=lbl2b lab=vss}
C {lab_pin.sym} 530 1400 0 0 {name=lbl2c lab=vss}
T {off level bleeder, keeps the follower out of its slow tail} 580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 810 1400 0 0 {name=RBL3 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 810 1370 0 0 {name=lbl3a lab=bandb3}
C {lab_pin.sym} 810 1430 0 0 {name=lbl3b lab=vss}
C {lab_pin.sym} 790 1400 0 0 {name=lbl3c lab=vss}
T {off level bleeder, keeps the follower out of its slow tail} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1070 1400 0 0 {name=RBL4 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1070 1370 0 0 {name=lbl4a lab=bandb4}
C {lab_pin.sym} 1070 1430 0 0 {name=lbl4b lab=vss}
C {lab_pin.sym} 1050 1400 0 0 {name=lbl4c lab=vss}
T {off level bleeder, keeps the follower out of its slow tail} 1100 1440 0 0 0.2 0.2 {}
