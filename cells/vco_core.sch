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
C {iopin.sym} -400 10 0 0 {name=p7 lab=ibias_vco}
C {iopin.sym} -400 40 0 0 {name=p8 lab=en}
C {iopin.sym} -400 70 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p10 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP1
L=0.15
W=64
nf=16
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
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=gp1}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=top}
T {standard Vt in strong inversion, small gate, capacitance hardly follows Vt} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP2
L=0.15
W=64
nf=16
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
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=gp2}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=top}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=top}
T {standard Vt in strong inversion, small gate, capacitance hardly follows Vt} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CC1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=gp1}
T {couples 90 % of the opposite swing to the gate} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=gp2}
T {couples 90 % of the opposite swing to the gate} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 0 0 0 {name=RG1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l21 lab=gp1}
C {lab_pin.sym} 1560 30 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1540 0 0 0 {name=l23 lab=vss}
T {gate bias from vbp, settles in 8 ns} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 0 0 0 {name=RG2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l24 lab=gp2}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1800 0 0 0 {name=l26 lab=vss}
T {gate bias from vbp, settles in 8 ns} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=CM model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 2080 30 0 0 {name=l28 lab=outn}
T {tank capacitance the old LVT pair gave} 2110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MBP
L=0.35
W=12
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
C {lab_pin.sym} 20 250 0 0 {name=l29 lab=vgsn}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l32 lab=vdd}
T {gate bias leg, two reference currents} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MBN
L=0.15
W=5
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
C {lab_pin.sym} 280 190 0 0 {name=l33 lab=vgsn}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=vgsn}
C {lab_pin.sym} 280 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l36 lab=vss}
T {NMOS Vgs that vbp follows} 290 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 220 0 0 {name=RB1 L=12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 520 190 0 0 {name=l37 lab=vgsn}
C {lab_pin.sym} 520 250 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 500 220 0 0 {name=l39 lab=vss}
T {quarter of the diode voltage, low enough in ohms that the gates' rectified charge settles in ns} 550 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 220 0 0 {name=RB2 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 190 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 780 250 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=vss}
T {keeps the tail in saturation at ss -40 C} 810 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 220 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1040 250 0 0 {name=l44 lab=vss}
T {holds vbp against the gate swing} 1070 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MEIP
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
C {lab_pin.sym} 1320 250 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
T {enable inverter} 1330 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MEIN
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
C {lab_pin.sym} 1580 190 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1540 220 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1580 250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l52 lab=vss}
T {enable inverter} 1590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 220 0 0 {name=MSR
L=0.35
W=8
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
C {lab_pin.sym} 1840 250 0 0 {name=l53 lab=ibias_vco}
C {lab_pin.sym} 1800 220 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1840 190 0 0 {name=l55 lab=pdiode}
C {lab_pin.sym} 1840 220 0 0 {name=l56 lab=vdd}
T {standby cut, low Vt to pass 50 uA at ss -40 C} 1850 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 220 0 0 {name=MREF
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
C {lab_pin.sym} 2100 250 0 0 {name=l57 lab=pdiode}
C {lab_pin.sym} 2060 220 0 0 {name=l58 lab=pdiode}
C {lab_pin.sym} 2100 190 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2100 220 0 0 {name=l60 lab=vdd}
T {mirror input, 50 uA sunk by the bias block} 2110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 440 0 0 {name=RF L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 410 0 0 {name=l61 lab=pdiode}
C {lab_pin.sym} 0 470 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} -20 440 0 0 {name=l63 lab=vss}
T {mirror gate filter, 20 kOhm} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 440 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 260 470 0 0 {name=l65 lab=vdd}
T {mirror gate filter, 20 ns, to vdd as the sources} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MOFF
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
C {lab_pin.sym} 540 470 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 500 440 0 0 {name=l67 lab=en}
C {lab_pin.sym} 540 410 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l69 lab=vdd}
T {standby pull-up of tail gates} 550 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 440 0 0 {name=MTB
L=0.35
W=115
nf=6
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
C {lab_pin.sym} 800 470 0 0 {name=l70 lab=top}
C {lab_pin.sym} 760 440 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 800 410 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 800 440 0 0 {name=l73 lab=vdd}
T {fixed 1.0 mA share, sets code 0's start-up at ss} 810 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 440 0 0 {name=MT3
L=0.35
W=170
nf=6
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
C {lab_pin.sym} 1060 470 0 0 {name=l74 lab=slice3}
C {lab_pin.sym} 1020 440 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1060 410 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l77 lab=vdd}
T {8 unit slice, 0.15 mA a unit, spans ss to ff within codes 2 to 13} 1070 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MS3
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
C {lab_pin.sym} 1320 470 0 0 {name=l78 lab=top}
C {lab_pin.sym} 1280 440 0 0 {name=l79 lab=trimb3}
C {lab_pin.sym} 1320 410 0 0 {name=l80 lab=slice3}
C {lab_pin.sym} 1320 440 0 0 {name=l81 lab=vdd}
T {slice switch, low drop} 1330 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=MIP3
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
C {lab_pin.sym} 1580 470 0 0 {name=l82 lab=trimb3}
C {lab_pin.sym} 1540 440 0 0 {name=l83 lab=trim3}
C {lab_pin.sym} 1580 410 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1580 440 0 0 {name=l85 lab=vdd}
T {trim bit inverter} 1590 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=MIN3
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
C {lab_pin.sym} 1840 410 0 0 {name=l86 lab=trimb3}
C {lab_pin.sym} 1800 440 0 0 {name=l87 lab=trim3}
C {lab_pin.sym} 1840 470 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1840 440 0 0 {name=l89 lab=vss}
T {trim bit inverter} 1850 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 440 0 0 {name=MT2
L=0.35
W=85
nf=3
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
C {lab_pin.sym} 2100 470 0 0 {name=l90 lab=slice2}
C {lab_pin.sym} 2060 440 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 2100 410 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2100 440 0 0 {name=l93 lab=vdd}
T {4 unit slice, 0.15 mA a unit, spans ss to ff within codes 2 to 13} 2110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MS2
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
C {lab_pin.sym} 20 690 0 0 {name=l94 lab=top}
C {lab_pin.sym} -20 660 0 0 {name=l95 lab=trimb2}
C {lab_pin.sym} 20 630 0 0 {name=l96 lab=slice2}
C {lab_pin.sym} 20 660 0 0 {name=l97 lab=vdd}
T {slice switch, low drop} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MIP2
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
C {lab_pin.sym} 280 690 0 0 {name=l98 lab=trimb2}
C {lab_pin.sym} 240 660 0 0 {name=l99 lab=trim2}
C {lab_pin.sym} 280 630 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l101 lab=vdd}
T {trim bit inverter} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MIN2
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
C {lab_pin.sym} 540 630 0 0 {name=l102 lab=trimb2}
C {lab_pin.sym} 500 660 0 0 {name=l103 lab=trim2}
C {lab_pin.sym} 540 690 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l105 lab=vss}
T {trim bit inverter} 550 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 660 0 0 {name=MT1
L=0.35
W=42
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
C {lab_pin.sym} 800 690 0 0 {name=l106 lab=slice1}
C {lab_pin.sym} 760 660 0 0 {name=l107 lab=pbias}
C {lab_pin.sym} 800 630 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 800 660 0 0 {name=l109 lab=vdd}
T {2 unit slice, 0.15 mA a unit, spans ss to ff within codes 2 to 13} 810 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MS1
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
C {lab_pin.sym} 1060 690 0 0 {name=l110 lab=top}
C {lab_pin.sym} 1020 660 0 0 {name=l111 lab=trimb1}
C {lab_pin.sym} 1060 630 0 0 {name=l112 lab=slice1}
C {lab_pin.sym} 1060 660 0 0 {name=l113 lab=vdd}
T {slice switch, low drop} 1070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 660 0 0 {name=MIP1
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
C {lab_pin.sym} 1320 690 0 0 {name=l114 lab=trimb1}
C {lab_pin.sym} 1280 660 0 0 {name=l115 lab=trim1}
C {lab_pin.sym} 1320 630 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1320 660 0 0 {name=l117 lab=vdd}
T {trim bit inverter} 1330 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MIN1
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
C {lab_pin.sym} 1580 630 0 0 {name=l118 lab=trimb1}
C {lab_pin.sym} 1540 660 0 0 {name=l119 lab=trim1}
C {lab_pin.sym} 1580 690 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1580 660 0 0 {name=l121 lab=vss}
T {trim bit inverter} 1590 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 660 0 0 {name=MT0
L=0.35
W=21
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
C {lab_pin.sym} 1840 690 0 0 {name=l122 lab=slice0}
C {lab_pin.sym} 1800 660 0 0 {name=l123 lab=pbias}
C {lab_pin.sym} 1840 630 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1840 660 0 0 {name=l125 lab=vdd}
T {1 unit slice, 0.15 mA a unit, spans ss to ff within codes 2 to 13} 1850 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 660 0 0 {name=MS0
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
C {lab_pin.sym} 2100 690 0 0 {name=l126 lab=top}
C {lab_pin.sym} 2060 660 0 0 {name=l127 lab=trimb0}
C {lab_pin.sym} 2100 630 0 0 {name=l128 lab=slice0}
C {lab_pin.sym} 2100 660 0 0 {name=l129 lab=vdd}
T {slice switch, low drop} 2110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MIP0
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
C {lab_pin.sym} 20 910 0 0 {name=l130 lab=trimb0}
C {lab_pin.sym} -20 880 0 0 {name=l131 lab=trim0}
C {lab_pin.sym} 20 850 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l133 lab=vdd}
T {trim bit inverter} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MIN0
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
C {lab_pin.sym} 280 850 0 0 {name=l134 lab=trimb0}
C {lab_pin.sym} 240 880 0 0 {name=l135 lab=trim0}
C {lab_pin.sym} 280 910 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l137 lab=vss}
T {trim bit inverter} 290 920 0 0 0.2 0.2 {}
C {capa.sym} 520 880 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 850 0 0 {name=l138 lab=top}
C {lab_pin.sym} 520 910 0 0 {name=l139 lab=vss}
T {estimated wire load} 550 920 0 0 0.2 0.2 {}
C {capa.sym} 780 880 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 850 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 780 910 0 0 {name=l141 lab=vss}
T {estimated wire load} 810 920 0 0 0.2 0.2 {}
