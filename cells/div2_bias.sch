v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two load bias} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=bias}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MIN
L=0.5
W=4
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
C {lab_pin.sym} 20 -230 0 1 {name=l79 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l82 lab=vss}
T {diode for the 50 uA input} 90 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=MOUT
L=0.5
W=8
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
C {lab_pin.sym} 470 -230 0 1 {name=l83 lab=mirror}
C {lab_pin.sym} 430 -200 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 470 -170 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 470 -200 0 1 {name=l86 lab=vss}
T {2x mirror, 100 uA to the pmos diode, loads that divide from 0.40 V tank cm} 540 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -350 0 0 {name=MEN
L=0.15
W=4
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
C {lab_pin.sym} 470 -380 0 1 {name=l87 lab=bias}
C {lab_pin.sym} 430 -350 0 0 {name=l88 lab=en}
C {lab_pin.sym} 470 -320 0 1 {name=l89 lab=mirror}
C {lab_pin.sym} 470 -350 0 1 {name=l90 lab=vss}
T {enable switch, wide for a small drop} 540 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -500 0 0 {name=MDIO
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 -470 0 1 {name=l91 lab=bias}
C {lab_pin.sym} 430 -500 0 0 {name=l92 lab=bias}
C {lab_pin.sym} 470 -530 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 470 -500 0 1 {name=l94 lab=vdd}
T {pmos diode, one finger of each load} 540 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MOFF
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
C {lab_pin.sym} 920 -470 0 1 {name=l95 lab=bias}
C {lab_pin.sym} 880 -500 0 0 {name=l96 lab=en}
C {lab_pin.sym} 920 -530 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l98 lab=vdd}
T {pulls bias to vdd in standby} 990 -508 0 0 0.2 0.2 {}
