v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO switched capacitor bank} -380 -620 0 0 0.5 0.5 {}
T {Bit 4, 16 unit step} -60 -420 0 0 0.3 0.3 {}
T {Bit 3, 8 unit step} 840 -420 0 0 0.3 0.3 {}
T {Bit 2, 4 unit step} 1740 -420 0 0 0.3 0.3 {}
T {Bit 1, 2 unit step} 2640 -420 0 0 0.3 0.3 {}
T {Bit 0, 1 unit step} 3540 -420 0 0 0.3 0.3 {}
T {Fixed capacitor} -320 -420 0 0 0.3 0.3 {}
T {fixed share, sets top
band at 4.5 GHz} -250 50 0 0 0.2 0.2 {}
T {switch Q well
above coil Q} -130 20 0 0 0.2 0.2 {}
T {holds the on switch's node near ground
against the tank's 2f common mode} -220 -210 0 0 0.2 0.2 {}
T {off bias, far above
tank impedance} 180 150 0 0 0.2 0.2 {}
T {band bit inverter} 350 -300 0 0 0.2 0.2 {}
T {off bias one Vt
below vdd} 550 -80 0 0 0.2 0.2 {}
T {on bias to ground} 470 140 0 0 0.2 0.2 {}
T {off level bleeder, keeps the
follower out of its slow tail} 620 100 0 0 0.2 0.2 {}
N -360 -340 -260 -340 {lab=outp}
N -260 -340 20 -340 {lab=outp}
N 20 -340 920 -340 {lab=outp}
N 920 -340 1820 -340 {lab=outp}
N 1820 -340 2720 -340 {lab=outp}
N 2720 -340 3620 -340 {lab=outp}
N -360 340 -260 340 {lab=outn}
N -260 340 20 340 {lab=outn}
N 20 340 920 340 {lab=outn}
N 920 340 1820 340 {lab=outn}
N 1820 340 2720 340 {lab=outn}
N 2720 340 3620 340 {lab=outn}
N -260 -30 -260 -340 {lab=outp}
N -260 30 -260 340 {lab=outn}
N 20 -310 20 -340 {lab=outp}
N 20 -250 20 -140 {lab=sa4}
N 20 -140 20 -30 {lab=sa4}
N 20 30 20 140 {lab=sb4}
N 20 140 20 250 {lab=sb4}
N 20 310 20 340 {lab=outn}
N 20 -140 160 -140 {lab=sa4}
N 160 -140 160 -110 {lab=sa4}
N 20 140 160 140 {lab=sb4}
N 160 140 160 110 {lab=sb4}
N 160 -50 160 0 {lab=#net1}
N 160 0 160 50 {lab=#net1}
N 320 -200 320 -180 {lab=#net2}
N 320 -180 320 -160 {lab=#net2}
N 280 -230 260 -230 {lab=band4}
N 260 -230 260 -180 {lab=band4}
N 260 -180 260 -130 {lab=band4}
N 260 -130 280 -130 {lab=band4}
N 260 -180 240 -180 {lab=band4}
N 320 -260 320 -290 {lab=vdd}
N 320 -100 320 -80 {lab=vss}
N 320 -180 400 -180 {lab=#net2}
N 400 -180 400 -50 {lab=#net2}
N 400 -50 420 -50 {lab=#net2}
N 460 -80 460 -110 {lab=vdd}
N 160 0 460 0 {lab=#net1}
N 460 0 600 0 {lab=#net1}
N 600 0 600 20 {lab=#net1}
N 460 -20 460 0 {lab=#net1}
N 460 0 460 20 {lab=#net1}
N 460 80 460 110 {lab=vss}
N 600 80 600 110 {lab=vss}
N 20 -140 -80 -140 {lab=sa4}
N 20 140 -80 140 {lab=sb4}
N -80 -80 -80 -60 {lab=vss}
N -80 200 -80 220 {lab=vss}
N 920 -310 920 -340 {lab=outp}
N 920 -250 920 -140 {lab=sa3}
N 920 -140 920 -30 {lab=sa3}
N 920 30 920 140 {lab=sb3}
N 920 140 920 250 {lab=sb3}
N 920 310 920 340 {lab=outn}
N 920 -140 1060 -140 {lab=sa3}
N 1060 -140 1060 -110 {lab=sa3}
N 920 140 1060 140 {lab=sb3}
N 1060 140 1060 110 {lab=sb3}
N 1060 -50 1060 0 {lab=#net3}
N 1060 0 1060 50 {lab=#net3}
N 1220 -200 1220 -180 {lab=#net4}
N 1220 -180 1220 -160 {lab=#net4}
N 1180 -230 1160 -230 {lab=band3}
N 1160 -230 1160 -180 {lab=band3}
N 1160 -180 1160 -130 {lab=band3}
N 1160 -130 1180 -130 {lab=band3}
N 1160 -180 1140 -180 {lab=band3}
N 1220 -260 1220 -290 {lab=vdd}
N 1220 -100 1220 -80 {lab=vss}
N 1220 -180 1300 -180 {lab=#net4}
N 1300 -180 1300 -50 {lab=#net4}
N 1300 -50 1320 -50 {lab=#net4}
N 1360 -80 1360 -110 {lab=vdd}
N 1060 0 1360 0 {lab=#net3}
N 1360 0 1500 0 {lab=#net3}
N 1500 0 1500 20 {lab=#net3}
N 1360 -20 1360 0 {lab=#net3}
N 1360 0 1360 20 {lab=#net3}
N 1360 80 1360 110 {lab=vss}
N 1500 80 1500 110 {lab=vss}
N 920 -140 820 -140 {lab=sa3}
N 920 140 820 140 {lab=sb3}
N 820 -80 820 -60 {lab=vss}
N 820 200 820 220 {lab=vss}
N 1820 -310 1820 -340 {lab=outp}
N 1820 -250 1820 -140 {lab=sa2}
N 1820 -140 1820 -30 {lab=sa2}
N 1820 30 1820 140 {lab=sb2}
N 1820 140 1820 250 {lab=sb2}
N 1820 310 1820 340 {lab=outn}
N 1820 -140 1960 -140 {lab=sa2}
N 1960 -140 1960 -110 {lab=sa2}
N 1820 140 1960 140 {lab=sb2}
N 1960 140 1960 110 {lab=sb2}
N 1960 -50 1960 0 {lab=#net5}
N 1960 0 1960 50 {lab=#net5}
N 2120 -200 2120 -180 {lab=#net6}
N 2120 -180 2120 -160 {lab=#net6}
N 2080 -230 2060 -230 {lab=band2}
N 2060 -230 2060 -180 {lab=band2}
N 2060 -180 2060 -130 {lab=band2}
N 2060 -130 2080 -130 {lab=band2}
N 2060 -180 2040 -180 {lab=band2}
N 2120 -260 2120 -290 {lab=vdd}
N 2120 -100 2120 -80 {lab=vss}
N 2120 -180 2200 -180 {lab=#net6}
N 2200 -180 2200 -50 {lab=#net6}
N 2200 -50 2220 -50 {lab=#net6}
N 2260 -80 2260 -110 {lab=vdd}
N 1960 0 2260 0 {lab=#net5}
N 2260 0 2400 0 {lab=#net5}
N 2400 0 2400 20 {lab=#net5}
N 2260 -20 2260 0 {lab=#net5}
N 2260 0 2260 20 {lab=#net5}
N 2260 80 2260 110 {lab=vss}
N 2400 80 2400 110 {lab=vss}
N 2720 -310 2720 -340 {lab=outp}
N 2720 -250 2720 -140 {lab=sa1}
N 2720 -140 2720 -30 {lab=sa1}
N 2720 30 2720 140 {lab=sb1}
N 2720 140 2720 250 {lab=sb1}
N 2720 310 2720 340 {lab=outn}
N 2720 -140 2860 -140 {lab=sa1}
N 2860 -140 2860 -110 {lab=sa1}
N 2720 140 2860 140 {lab=sb1}
N 2860 140 2860 110 {lab=sb1}
N 2860 -50 2860 0 {lab=#net7}
N 2860 0 2860 50 {lab=#net7}
N 3020 -200 3020 -180 {lab=#net8}
N 3020 -180 3020 -160 {lab=#net8}
N 2980 -230 2960 -230 {lab=band1}
N 2960 -230 2960 -180 {lab=band1}
N 2960 -180 2960 -130 {lab=band1}
N 2960 -130 2980 -130 {lab=band1}
N 2960 -180 2940 -180 {lab=band1}
N 3020 -260 3020 -290 {lab=vdd}
N 3020 -100 3020 -80 {lab=vss}
N 3020 -180 3100 -180 {lab=#net8}
N 3100 -180 3100 -50 {lab=#net8}
N 3100 -50 3120 -50 {lab=#net8}
N 3160 -80 3160 -110 {lab=vdd}
N 2860 0 3160 0 {lab=#net7}
N 3160 0 3300 0 {lab=#net7}
N 3300 0 3300 20 {lab=#net7}
N 3160 -20 3160 0 {lab=#net7}
N 3160 0 3160 20 {lab=#net7}
N 3160 80 3160 110 {lab=vss}
N 3300 80 3300 110 {lab=vss}
N 3620 -310 3620 -340 {lab=outp}
N 3620 -250 3620 -140 {lab=sa0}
N 3620 -140 3620 -30 {lab=sa0}
N 3620 30 3620 140 {lab=sb0}
N 3620 140 3620 250 {lab=sb0}
N 3620 310 3620 340 {lab=outn}
N 3620 -140 3760 -140 {lab=sa0}
N 3760 -140 3760 -110 {lab=sa0}
N 3620 140 3760 140 {lab=sb0}
N 3760 140 3760 110 {lab=sb0}
N 3760 -50 3760 0 {lab=#net9}
N 3760 0 3760 50 {lab=#net9}
N 3920 -200 3920 -180 {lab=#net10}
N 3920 -180 3920 -160 {lab=#net10}
N 3880 -230 3860 -230 {lab=band0}
N 3860 -230 3860 -180 {lab=band0}
N 3860 -180 3860 -130 {lab=band0}
N 3860 -130 3880 -130 {lab=band0}
N 3860 -180 3840 -180 {lab=band0}
N 3920 -260 3920 -290 {lab=vdd}
N 3920 -100 3920 -80 {lab=vss}
N 3920 -180 4000 -180 {lab=#net10}
N 4000 -180 4000 -50 {lab=#net10}
N 4000 -50 4020 -50 {lab=#net10}
N 4060 -80 4060 -110 {lab=vdd}
N 3760 0 4060 0 {lab=#net9}
N 4060 0 4200 0 {lab=#net9}
N 4200 0 4200 20 {lab=#net9}
N 4060 -20 4060 0 {lab=#net9}
N 4060 0 4060 20 {lab=#net9}
N 4060 80 4060 110 {lab=vss}
N 4200 80 4200 110 {lab=vss}
C {iopin.sym} -360 -340 0 1 {name=p1 lab=outp}
C {iopin.sym} -360 340 0 1 {name=p2 lab=outn}
C {ipin.sym} -20 0 0 0 {name=p3 lab=band4}
C {ipin.sym} 880 0 0 0 {name=p4 lab=band3}
C {ipin.sym} 1780 0 0 0 {name=p5 lab=band2}
C {ipin.sym} 2680 0 0 0 {name=p6 lab=band1}
C {ipin.sym} 3580 0 0 0 {name=p7 lab=band0}
C {iopin.sym} -360 -520 0 0 {name=p8 lab=vdd}
C {iopin.sym} -360 -490 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 0 0 0 {name=CFX model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 -280 0 0 {name=CP0 model=cap_mim_m3_1 W=4.36 L=4.36 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 280 2 0 {name=CN0 model=cap_mim_m3_1 W=4.36 L=4.36 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MSW0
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
C {sky130_fd_pr/res_high_po_0p35.sym} 3760 -80 0 0 {name=RA0 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3760 80 2 1 {name=RB0 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -230 0 0 {name=MIP0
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
C {sky130_fd_pr/nfet_01v8.sym} 3900 -130 0 0 {name=MIN0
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
C {sky130_fd_pr/nfet_01v8.sym} 4040 -50 0 0 {name=MFB0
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
C {sky130_fd_pr/nfet_01v8.sym} 4040 50 0 0 {name=MPD0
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -280 0 0 {name=CP1 model=cap_mim_m3_1 W=4.36 L=4.36 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 280 2 0 {name=CN1 model=cap_mim_m3_1 W=4.36 L=4.36 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MSW1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 2860 -80 0 0 {name=RA1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2860 80 2 1 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -230 0 0 {name=MIP1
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
C {sky130_fd_pr/nfet_01v8.sym} 3000 -130 0 0 {name=MIN1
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
C {sky130_fd_pr/nfet_01v8.sym} 3140 -50 0 0 {name=MFB1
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
C {sky130_fd_pr/nfet_01v8.sym} 3140 50 0 0 {name=MPD1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -280 0 0 {name=CP2 model=cap_mim_m3_1 W=4.36 L=4.36 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 280 2 0 {name=CN2 model=cap_mim_m3_1 W=4.36 L=4.36 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSW2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 -80 0 0 {name=RA2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 80 2 1 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -230 0 0 {name=MIP2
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -130 0 0 {name=MIN2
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 -50 0 0 {name=MFB2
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 50 0 0 {name=MPD2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -280 0 0 {name=CP3 model=cap_mim_m3_1 W=4.36 L=4.36 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 280 2 0 {name=CN3 model=cap_mim_m3_1 W=4.36 L=4.36 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSW3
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -80 0 0 {name=RA3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 80 2 1 {name=RB3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -230 0 0 {name=MIP3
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -130 0 0 {name=MIN3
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -50 0 0 {name=MFB3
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 50 0 0 {name=MPD3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -280 0 0 {name=CP4 model=cap_mim_m3_1 W=4.36 L=4.36 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 280 2 0 {name=CN4 model=cap_mim_m3_1 W=4.36 L=4.36 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW4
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
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -80 0 0 {name=RA4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 80 2 1 {name=RB4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -230 0 0 {name=MIP4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -130 0 0 {name=MIN4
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -50 0 0 {name=MFB4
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
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MPD4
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
C {sky130_fd_pr/nfet_01v8.sym} -100 -110 0 0 {name=MGA4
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
C {sky130_fd_pr/nfet_01v8.sym} -100 170 0 0 {name=MGB4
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -110 0 0 {name=MGA3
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
C {sky130_fd_pr/nfet_01v8.sym} 800 170 0 0 {name=MGB3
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4200 50 0 0 {name=RBL0 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 50 0 0 {name=RBL1 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 50 0 0 {name=RBL2 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 50 0 0 {name=RBL3 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 50 0 0 {name=RBL4 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 20 -140 0 0 {name=l1 lab=sa4}
C {lab_wire.sym} 20 140 0 0 {name=l2 lab=sb4}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 140 -80 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 140 80 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 240 -180 0 0 {name=l6 lab=band4}
C {lab_pin.sym} 320 -290 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -80 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 460 -110 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 50 0 0 {name=l12 lab=band4}
C {lab_pin.sym} 460 110 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 600 110 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 460 50 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 580 50 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -120 -110 0 0 {name=l18 lab=band4}
C {lab_pin.sym} -80 -60 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -80 -110 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -120 170 0 0 {name=l21 lab=band4}
C {lab_pin.sym} -80 220 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -80 170 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 920 -140 0 0 {name=l24 lab=sa3}
C {lab_wire.sym} 920 140 0 0 {name=l25 lab=sb3}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1040 -80 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1040 80 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1140 -180 0 0 {name=l29 lab=band3}
C {lab_pin.sym} 1220 -290 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 -80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1360 -110 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1320 50 0 0 {name=l35 lab=band3}
C {lab_pin.sym} 1360 110 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1500 110 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1360 -50 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1360 50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 50 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 780 -110 0 0 {name=l41 lab=band3}
C {lab_pin.sym} 820 -60 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 820 -110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 170 0 0 {name=l44 lab=band3}
C {lab_pin.sym} 820 220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l46 lab=vss}
C {lab_wire.sym} 1820 -140 0 0 {name=l47 lab=sa2}
C {lab_wire.sym} 1820 140 0 0 {name=l48 lab=sb2}
C {lab_pin.sym} 1820 0 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1940 -80 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1940 80 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2040 -180 0 0 {name=l52 lab=band2}
C {lab_pin.sym} 2120 -290 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2120 -80 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2120 -230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 -130 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2260 -110 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2220 50 0 0 {name=l58 lab=band2}
C {lab_pin.sym} 2260 110 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2400 110 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2260 -50 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2260 50 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2380 50 0 0 {name=l63 lab=vss}
C {lab_wire.sym} 2720 -140 0 0 {name=l64 lab=sa1}
C {lab_wire.sym} 2720 140 0 0 {name=l65 lab=sb1}
C {lab_pin.sym} 2720 0 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2840 -80 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2840 80 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 2940 -180 0 0 {name=l69 lab=band1}
C {lab_pin.sym} 3020 -290 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 3020 -80 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3020 -230 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 3020 -130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3160 -110 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3120 50 0 0 {name=l75 lab=band1}
C {lab_pin.sym} 3160 110 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 3300 110 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 3160 -50 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3160 50 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3280 50 0 0 {name=l80 lab=vss}
C {lab_wire.sym} 3620 -140 0 0 {name=l81 lab=sa0}
C {lab_wire.sym} 3620 140 0 0 {name=l82 lab=sb0}
C {lab_pin.sym} 3620 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3740 -80 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 3740 80 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 3840 -180 0 0 {name=l86 lab=band0}
C {lab_pin.sym} 3920 -290 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3920 -80 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 3920 -230 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3920 -130 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 4060 -110 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 4020 50 0 0 {name=l92 lab=band0}
C {lab_pin.sym} 4060 110 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 4200 110 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 4060 -50 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4060 50 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 4180 50 0 0 {name=l97 lab=vss}
