v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO active core} -1620 -1260 0 0 0.5 0.5 {}
T {Enable inverter} -1620 -940 0 0 0.3 0.3 {}
T {Tail mirror} -1280 -1220 0 0 0.3 0.3 {}
T {mirror input, 50 uA
sunk by the bias block} -1420 -935 0 0 0.2 0.2 {}
T {standby cut, low Vt to pass
50 uA at ss -40 C} -1090 -800 0 0 0.2 0.2 {}
T {mirror gate filter,
20 kOhm} -1150 -995 0 0 0.2 0.2 {}
T {mirror gate filter, 20 ns,
to vdd as the sources} -1000 -1160 0 0 0.2 0.2 {}
T {standby pull-up
of tail gates} -680 -1090 0 0 0.2 0.2 {}
T {Gate bias} -1020 -650 0 0 0.3 0.3 {}
T {gate bias leg,
two reference currents} -720 -955 0 0 0.2 0.2 {}
T {NMOS Vgs that
vbp follows} -1020 -555 0 0 0.2 0.2 {}
T {quarter of the diode voltage,
low enough in ohms that the gates'
rectified charge settles in ns} -560 -545 0 0 0.2 0.2 {}
T {keeps the tail in
saturation at ss -40 C} -860 -155 0 0 0.2 0.2 {}
T {holds vbp against
the gate swing} -470 -80 0 0 0.2 0.2 {}
T {Tail and trim} 0 -1100 0 0 0.3 0.3 {}
T {0.15 mA a unit, spans ss to ff within codes 2 to 13} 0 -1065 0 0 0.2 0.2 {}
T {fixed 1.0 mA share,
sets code 0's start-up at ss} 90 -935 0 0 0.2 0.2 {}
T {8 unit slice} 500 -910 0 0 0.2 0.2 {}
T {4 unit slice} 920 -910 0 0 0.2 0.2 {}
T {2 unit slice} 1340 -910 0 0 0.2 0.2 {}
T {1 unit slice} 1760 -910 0 0 0.2 0.2 {}
T {slice switch,
low drop} 1760 -790 0 0 0.2 0.2 {}
T {trim bit
inverter} 150 -665 0 0 0.2 0.2 {}
T {Cross-coupled pairs} -330 -700 0 0 0.3 0.3 {}
T {standard Vt in strong inversion,
small gate, capacitance hardly follows Vt} 340 -470 0 0 0.2 0.2 {}
T {couples 90 % of the opposite
swing to the gate} 280 -420 0 0 0.2 0.2 {}
T {gate bias from vbp,
settles in 8 ns} 280 -270 0 0 0.2 0.2 {}
T {tank capacitance
the old LVT pair gave} 280 -190 0 0 0.2 0.2 {}
T {NMOS pair gm for
start-up at ss} 340 50 0 0 0.2 0.2 {}
T {estimated wire load} 660 -545 0 0 0.2 0.2 {}
T {estimated wire load} 1820 -990 0 0 0.2 0.2 {}
N -1480 -780 -1480 -720 {lab=#net1}
N -1520 -810 -1540 -810 {lab=en}
N -1540 -810 -1540 -750 {lab=en}
N -1540 -750 -1540 -690 {lab=en}
N -1540 -690 -1520 -690 {lab=en}
N -1480 -840 -1480 -870 {lab=vdd}
N -1480 -660 -1480 -640 {lab=vss}
N -1600 -750 -1540 -750 {lab=en}
N -1480 -780 -1220 -780 {lab=#net1}
N -1180 -930 -1180 -960 {lab=vdd}
N -1220 -900 -1240 -900 {lab=pdiode}
N -1240 -900 -1240 -850 {lab=pdiode}
N -1240 -850 -1180 -850 {lab=pdiode}
N -1180 -870 -1180 -850 {lab=pdiode}
N -1180 -850 -1180 -810 {lab=pdiode}
N -1180 -750 -1180 -700 {lab=ibias_vco}
N -1180 -700 -1120 -700 {lab=ibias_vco}
N -1180 -850 -1000 -850 {lab=pdiode}
N -1000 -850 -1000 -890 {lab=pdiode}
N -1000 -950 -1000 -1000 {lab=pbias}
N -920 -1060 -920 -1080 {lab=vdd}
N -760 -1090 -760 -1120 {lab=vdd}
N -760 -1030 -760 -1000 {lab=pbias}
N -820 -930 -820 -960 {lab=vdd}
N -860 -900 -880 -900 {lab=pbias}
N -880 -900 -880 -1000 {lab=pbias}
N -820 -870 -820 -590 {lab=#net2}
N -820 -590 -820 -570 {lab=#net2}
N -860 -540 -880 -540 {lab=#net2}
N -880 -540 -880 -590 {lab=#net2}
N -880 -590 -820 -590 {lab=#net2}
N -820 -590 -680 -590 {lab=#net2}
N -680 -590 -680 -560 {lab=#net2}
N -820 -510 -820 -490 {lab=vss}
N -680 -500 -680 -200 {lab=vbp}
N -680 -200 -680 -170 {lab=vbp}
N -680 -110 -680 -90 {lab=vss}
N -500 -110 -500 -90 {lab=vss}
N -680 -200 -500 -200 {lab=vbp}
N -500 -200 -120 -200 {lab=vbp}
N -120 -200 120 -200 {lab=vbp}
N -500 -200 -500 -170 {lab=vbp}
N -1000 -1000 -920 -1000 {lab=pbias}
N -920 -1000 -880 -1000 {lab=pbias}
N -880 -1000 -760 -1000 {lab=pbias}
N -760 -1000 -60 -1000 {lab=pbias}
N -60 -1000 360 -1000 {lab=pbias}
N 360 -1000 780 -1000 {lab=pbias}
N 780 -1000 1200 -1000 {lab=pbias}
N 1200 -1000 1620 -1000 {lab=pbias}
N 1620 -1000 1760 -1000 {lab=pbias}
N 0 -930 0 -960 {lab=vdd}
N -40 -900 -60 -900 {lab=pbias}
N -60 -900 -60 -1000 {lab=pbias}
N 0 -870 0 -600 {lab=top}
N 0 -600 0 -560 {lab=top}
N 0 -600 420 -600 {lab=top}
N 420 -600 840 -600 {lab=top}
N 840 -600 1260 -600 {lab=top}
N 1260 -600 1680 -600 {lab=top}
N 420 -930 420 -960 {lab=vdd}
N 380 -900 360 -900 {lab=pbias}
N 360 -900 360 -1000 {lab=pbias}
N 420 -870 420 -810 {lab=#net3}
N 420 -750 420 -600 {lab=top}
N 260 -780 260 -720 {lab=#net4}
N 220 -810 200 -810 {lab=trim3}
N 200 -810 200 -750 {lab=trim3}
N 200 -750 200 -690 {lab=trim3}
N 200 -690 220 -690 {lab=trim3}
N 260 -840 260 -870 {lab=vdd}
N 260 -660 260 -640 {lab=vss}
N 260 -780 380 -780 {lab=#net4}
N 140 -750 200 -750 {lab=trim3}
N 840 -930 840 -960 {lab=vdd}
N 800 -900 780 -900 {lab=pbias}
N 780 -900 780 -1000 {lab=pbias}
N 840 -870 840 -810 {lab=#net5}
N 840 -750 840 -600 {lab=top}
N 680 -780 680 -720 {lab=#net6}
N 640 -810 620 -810 {lab=trim2}
N 620 -810 620 -750 {lab=trim2}
N 620 -750 620 -690 {lab=trim2}
N 620 -690 640 -690 {lab=trim2}
N 680 -840 680 -870 {lab=vdd}
N 680 -660 680 -640 {lab=vss}
N 680 -780 800 -780 {lab=#net6}
N 560 -750 620 -750 {lab=trim2}
N 1260 -930 1260 -960 {lab=vdd}
N 1220 -900 1200 -900 {lab=pbias}
N 1200 -900 1200 -1000 {lab=pbias}
N 1260 -870 1260 -810 {lab=#net7}
N 1260 -750 1260 -600 {lab=top}
N 1100 -780 1100 -720 {lab=#net8}
N 1060 -810 1040 -810 {lab=trim1}
N 1040 -810 1040 -750 {lab=trim1}
N 1040 -750 1040 -690 {lab=trim1}
N 1040 -690 1060 -690 {lab=trim1}
N 1100 -840 1100 -870 {lab=vdd}
N 1100 -660 1100 -640 {lab=vss}
N 1100 -780 1220 -780 {lab=#net8}
N 980 -750 1040 -750 {lab=trim1}
N 1680 -930 1680 -960 {lab=vdd}
N 1640 -900 1620 -900 {lab=pbias}
N 1620 -900 1620 -1000 {lab=pbias}
N 1680 -870 1680 -810 {lab=#net9}
N 1680 -750 1680 -600 {lab=top}
N 1520 -780 1520 -720 {lab=#net10}
N 1480 -810 1460 -810 {lab=trim0}
N 1460 -810 1460 -750 {lab=trim0}
N 1460 -750 1460 -690 {lab=trim0}
N 1460 -690 1480 -690 {lab=trim0}
N 1520 -840 1520 -870 {lab=vdd}
N 1520 -660 1520 -640 {lab=vss}
N 1520 -780 1640 -780 {lab=#net10}
N 1400 -750 1460 -750 {lab=trim0}
N -250 -560 -240 -560 {lab=top}
N -240 -560 0 -560 {lab=top}
N 0 -560 240 -560 {lab=top}
N 240 -560 250 -560 {lab=top}
N 250 -560 600 -560 {lab=top}
N -240 -530 -240 -560 {lab=top}
N 240 -530 240 -560 {lab=top}
N -240 -500 -250 -500 {lab=top}
N -250 -500 -250 -560 {lab=top}
N 240 -500 250 -500 {lab=top}
N 250 -500 250 -560 {lab=top}
N -200 -500 -120 -500 {lab=gp1}
N -120 -500 -120 -380 {lab=gp1}
N -120 -380 -120 -280 {lab=gp1}
N 200 -500 120 -500 {lab=gp2}
N 120 -500 120 -440 {lab=gp2}
N 120 -440 120 -280 {lab=gp2}
N -60 -380 240 -380 {lab=outn}
N 60 -440 -240 -440 {lab=outp}
N -120 -220 -120 -200 {lab=vbp}
N 120 -220 120 -200 {lab=vbp}
N -240 -470 -240 -440 {lab=outp}
N -240 -440 -240 -120 {lab=outp}
N -240 -120 -240 -20 {lab=outp}
N -240 -20 -240 30 {lab=outp}
N 240 -470 240 -380 {lab=outn}
N 240 -380 240 -120 {lab=outn}
N 240 -120 240 -10 {lab=outn}
N 240 -10 240 30 {lab=outn}
N -340 -120 -240 -120 {lab=outp}
N -240 -120 -30 -120 {lab=outp}
N 30 -120 240 -120 {lab=outn}
N 240 -120 340 -120 {lab=outn}
N -200 60 -120 60 {lab=outn}
N -120 60 -120 -10 {lab=outn}
N -120 -10 240 -10 {lab=outn}
N 200 60 120 60 {lab=outp}
N 120 60 120 -20 {lab=outp}
N 120 -20 -240 -20 {lab=outp}
N -240 90 -240 110 {lab=vss}
N 240 90 240 110 {lab=vss}
N 600 -500 600 -480 {lab=vss}
N 1760 -940 1760 -920 {lab=vss}
C {iopin.sym} -340 -120 0 1 {name=p1 lab=outp}
C {iopin.sym} 340 -120 0 0 {name=p2 lab=outn}
C {ipin.sym} 140 -750 0 0 {name=p3 lab=trim3}
C {ipin.sym} 560 -750 0 0 {name=p4 lab=trim2}
C {ipin.sym} 980 -750 0 0 {name=p5 lab=trim1}
C {ipin.sym} 1400 -750 0 0 {name=p6 lab=trim0}
C {ipin.sym} -1120 -700 0 1 {name=p7 lab=ibias_vco}
C {ipin.sym} -1600 -750 0 0 {name=p8 lab=en}
C {iopin.sym} -1600 -1160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1600 -1130 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 60 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=MN2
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
C {sky130_fd_pr/pfet_01v8.sym} -220 -500 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -500 0 0 {name=MP2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -90 -380 1 0 {name=CC1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 -440 3 0 {name=CC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 -250 0 0 {name=RG1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -250 0 0 {name=RG2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 3 0 {name=CM model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -840 -900 0 0 {name=MBP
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
C {sky130_fd_pr/nfet_01v8.sym} -840 -540 0 0 {name=MBN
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
C {sky130_fd_pr/res_high_po_0p69.sym} -680 -530 0 0 {name=RB1 L=12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} -680 -140 0 0 {name=RB2 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -140 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -810 0 0 {name=MEIP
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
C {sky130_fd_pr/nfet_01v8.sym} -1500 -690 0 0 {name=MEIN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -780 0 0 {name=MSR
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -900 0 0 {name=MREF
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
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 -920 2 1 {name=RF L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -920 -1030 2 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -780 -1060 0 0 {name=MOFF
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -900 0 0 {name=MTB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=MT3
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -780 0 0 {name=MS3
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
C {sky130_fd_pr/pfet_01v8.sym} 240 -810 0 0 {name=MIP3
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -690 0 0 {name=MIN3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -900 0 0 {name=MT2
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
C {sky130_fd_pr/pfet_01v8.sym} 820 -780 0 0 {name=MS2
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
C {sky130_fd_pr/pfet_01v8.sym} 660 -810 0 0 {name=MIP2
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -690 0 0 {name=MIN2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -900 0 0 {name=MT1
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -780 0 0 {name=MS1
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
C {sky130_fd_pr/pfet_01v8.sym} 1080 -810 0 0 {name=MIP1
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 -690 0 0 {name=MIN1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -900 0 0 {name=MT0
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
C {sky130_fd_pr/pfet_01v8.sym} 1660 -780 0 0 {name=MS0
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -810 0 0 {name=MIP0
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -690 0 0 {name=MIN0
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
C {capa.sym} 600 -530 0 0 {name=CW1 m=1 value=5f}
C {capa.sym} 1760 -970 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} -1480 -870 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1480 -640 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1480 -810 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1480 -690 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -1180 -960 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -1180 -900 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -1180 -780 0 1 {name=l7 lab=vdd}
C {lab_wire.sym} -1000 -850 0 0 {name=l8 lab=pdiode}
C {lab_wire.sym} -1000 -1000 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -1020 -920 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -920 -1080 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -760 -1120 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -760 -1060 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -800 -1060 0 0 {name=l14 lab=en}
C {lab_pin.sym} -820 -960 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -820 -900 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -820 -490 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -820 -540 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -680 -90 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -500 -90 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -700 -530 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -700 -140 0 0 {name=l22 lab=vss}
C {lab_wire.sym} -680 -200 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 0 -960 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 0 -900 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 -960 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 420 -900 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -780 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 260 -870 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 260 -640 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 260 -810 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 260 -690 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 840 -960 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 840 -900 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 840 -780 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 680 -870 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 680 -640 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 680 -810 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 680 -690 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1260 -960 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1260 -900 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 -780 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1100 -870 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 -640 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1100 -810 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1100 -690 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1680 -960 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1680 -900 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1680 -780 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1520 -870 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 -640 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -810 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1520 -690 0 1 {name=l53 lab=vss}
C {lab_wire.sym} 0 -560 0 0 {name=l54 lab=top}
C {lab_wire.sym} -120 -500 0 0 {name=l55 lab=gp1}
C {lab_wire.sym} 120 -500 0 1 {name=l56 lab=gp2}
C {lab_pin.sym} -140 -250 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 100 -250 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -240 110 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 240 110 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -240 60 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 240 60 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 600 -480 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1760 -920 0 0 {name=l64 lab=vss}
