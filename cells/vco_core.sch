v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO active core} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=trim3}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=trim2}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=trim1}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=trim0}
C {iopin.sym} -400 10 0 0 {name=p7 lab=en}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=0.15
W=120
nf=30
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {NMOS pair gm for start-up at ss} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN2
L=0.15
W=120
nf=30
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
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {NMOS pair gm for start-up at ss} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP1
L=0.35
W=280
nf=70
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=top}
T {low Vt for headroom at 1.71 V} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP2
L=0.35
W=280
nf=70
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=top}
T {low Vt for headroom at 1.71 V} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MREF
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {mirror input, quarter of a unit} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 0 0 0 {name=RREF L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=rbot}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vss}
T {sets reference current from vdd} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MEN
L=0.15
W=2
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
C {lab_pin.sym} 1580 -30 0 0 {name=l24 lab=rbot}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=en}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
T {standby cut of reference} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MOFF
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
C {lab_pin.sym} 1840 30 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l31 lab=vdd}
T {standby pull-up of tail gates} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MTB
L=0.35
W=216
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 30 0 0 {name=l32 lab=top}
C {lab_pin.sym} 2060 0 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 2100 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l35 lab=vdd}
T {fixed 1.5 mA share, low Vt for headroom} 2110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MT3
L=0.35
W=192
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2360 30 0 0 {name=l36 lab=slice3}
C {lab_pin.sym} 2320 0 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 2360 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l39 lab=vdd}
T {8 unit slice, low Vt for headroom} 2370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MS3
L=0.15
W=96
nf=8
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
C {lab_pin.sym} 20 230 0 0 {name=l40 lab=top}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=trimb3}
C {lab_pin.sym} 20 170 0 0 {name=l42 lab=slice3}
C {lab_pin.sym} 20 200 0 0 {name=l43 lab=vdd}
T {slice switch, low drop} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MIP3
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
C {lab_pin.sym} 280 230 0 0 {name=l44 lab=trimb3}
C {lab_pin.sym} 240 200 0 0 {name=l45 lab=trim3}
C {lab_pin.sym} 280 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l47 lab=vdd}
T {trim bit inverter} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MIN3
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
C {lab_pin.sym} 540 170 0 0 {name=l48 lab=trimb3}
C {lab_pin.sym} 500 200 0 0 {name=l49 lab=trim3}
C {lab_pin.sym} 540 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l51 lab=vss}
T {trim bit inverter} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MT2
L=0.35
W=96
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 230 0 0 {name=l52 lab=slice2}
C {lab_pin.sym} 760 200 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 800 170 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l55 lab=vdd}
T {4 unit slice, low Vt for headroom} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MS2
L=0.15
W=48
nf=4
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
C {lab_pin.sym} 1060 230 0 0 {name=l56 lab=top}
C {lab_pin.sym} 1020 200 0 0 {name=l57 lab=trimb2}
C {lab_pin.sym} 1060 170 0 0 {name=l58 lab=slice2}
C {lab_pin.sym} 1060 200 0 0 {name=l59 lab=vdd}
T {slice switch, low drop} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MIP2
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
C {lab_pin.sym} 1320 230 0 0 {name=l60 lab=trimb2}
C {lab_pin.sym} 1280 200 0 0 {name=l61 lab=trim2}
C {lab_pin.sym} 1320 170 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l63 lab=vdd}
T {trim bit inverter} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MIN2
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
C {lab_pin.sym} 1580 170 0 0 {name=l64 lab=trimb2}
C {lab_pin.sym} 1540 200 0 0 {name=l65 lab=trim2}
C {lab_pin.sym} 1580 230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l67 lab=vss}
T {trim bit inverter} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 200 0 0 {name=MT1
L=0.35
W=48
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 230 0 0 {name=l68 lab=slice1}
C {lab_pin.sym} 1800 200 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 1840 170 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1840 200 0 0 {name=l71 lab=vdd}
T {2 unit slice, low Vt for headroom} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MS1
L=0.15
W=24
nf=2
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
C {lab_pin.sym} 2100 230 0 0 {name=l72 lab=top}
C {lab_pin.sym} 2060 200 0 0 {name=l73 lab=trimb1}
C {lab_pin.sym} 2100 170 0 0 {name=l74 lab=slice1}
C {lab_pin.sym} 2100 200 0 0 {name=l75 lab=vdd}
T {slice switch, low drop} 2110 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=MIP1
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
C {lab_pin.sym} 2360 230 0 0 {name=l76 lab=trimb1}
C {lab_pin.sym} 2320 200 0 0 {name=l77 lab=trim1}
C {lab_pin.sym} 2360 170 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2360 200 0 0 {name=l79 lab=vdd}
T {trim bit inverter} 2370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MIN1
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
C {lab_pin.sym} 20 370 0 0 {name=l80 lab=trimb1}
C {lab_pin.sym} -20 400 0 0 {name=l81 lab=trim1}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l83 lab=vss}
T {trim bit inverter} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MT0
L=0.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 430 0 0 {name=l84 lab=slice0}
C {lab_pin.sym} 240 400 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 280 370 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l87 lab=vdd}
T {1 unit slice, low Vt for headroom} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MS0
L=0.15
W=12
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
C {lab_pin.sym} 540 430 0 0 {name=l88 lab=top}
C {lab_pin.sym} 500 400 0 0 {name=l89 lab=trimb0}
C {lab_pin.sym} 540 370 0 0 {name=l90 lab=slice0}
C {lab_pin.sym} 540 400 0 0 {name=l91 lab=vdd}
T {slice switch, low drop} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MIP0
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
C {lab_pin.sym} 800 430 0 0 {name=l92 lab=trimb0}
C {lab_pin.sym} 760 400 0 0 {name=l93 lab=trim0}
C {lab_pin.sym} 800 370 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l95 lab=vdd}
T {trim bit inverter} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MIN0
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
C {lab_pin.sym} 1060 370 0 0 {name=l96 lab=trimb0}
C {lab_pin.sym} 1020 400 0 0 {name=l97 lab=trim0}
C {lab_pin.sym} 1060 430 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l99 lab=vss}
T {trim bit inverter} 1070 440 0 0 0.2 0.2 {}
C {capa.sym} 1300 400 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 370 0 0 {name=l100 lab=top}
C {lab_pin.sym} 1300 430 0 0 {name=l101 lab=vss}
T {estimated wire load} 1330 440 0 0 0.2 0.2 {}
C {capa.sym} 1560 400 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 370 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 1560 430 0 0 {name=l103 lab=vss}
T {estimated wire load} 1590 440 0 0 0.2 0.2 {}
