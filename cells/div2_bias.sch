v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two load bias} -100 -460 0 0 0.5 0.5 {}
T {Standby pull-up} 100 -300 0 0 0.3 0.3 {}
T {Load replica} 470 -300 0 0 0.3 0.3 {}
T {Enable switch} 470 -110 0 0 0.3 0.3 {}
T {Input mirror} -60 30 0 0 0.3 0.3 {}
T {pulls bias to vdd
in standby} 290 -195 0 0 0.2 0.2 {}
T {pmos diode, one finger of each load} 620 -210 0 0 0.2 0.2 {}
T {enable switch, wide for a small drop} 620 -70 0 0 0.2 0.2 {}
T {2x mirror, 100 uA to the pmos diode,
loads that divide from 0.40 V tank cm} 620 70 0 0 0.2 0.2 {}
T {diode for the
50 uA input} -60 90 0 0 0.2 0.2 {}
N -100 -320 540 -320 {lab=vdd}
N 180 -320 180 -230 {lab=vdd}
N 540 -320 540 -230 {lab=vdd}
N -100 -200 140 -200 {lab=en}
N 60 -200 60 -60 {lab=en}
N 60 -60 500 -60 {lab=en}
N 180 -170 180 -130 {lab=bias}
N 180 -130 540 -130 {lab=bias}
N 540 -170 540 -90 {lab=bias}
N 460 -200 500 -200 {lab=bias}
N 460 -200 460 -130 {lab=bias}
N 540 -130 860 -130 {lab=bias}
N 540 -30 540 50 {lab=#net1}
N -100 20 260 20 {lab=ibias}
N 260 20 260 80 {lab=ibias}
N 140 20 140 50 {lab=ibias}
N 180 80 500 80 {lab=ibias}
N -100 180 540 180 {lab=vss}
N 140 110 140 180 {lab=vss}
N 540 110 540 180 {lab=vss}
C {ipin.sym} -100 20 0 0 {name=p1 lab=ibias}
C {opin.sym} 860 -130 0 0 {name=p2 lab=bias}
C {ipin.sym} -100 -200 0 0 {name=p3 lab=en}
C {iopin.sym} -100 -320 0 1 {name=p4 lab=vdd}
C {iopin.sym} -100 180 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 180 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 540 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 540 -60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 140 80 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 540 80 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MOFF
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MDIO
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=MEN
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
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=MOUT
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
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 1 {name=MIN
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
