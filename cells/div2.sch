v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two} -480 -540 0 0 0.5 0.5 {}
T {Master latch} 100 -460 0 0 0.3 0.3 {}
T {tracks while inp is high} 100 -425 0 0 0.2 0.2 {}
T {Slave latch} 1100 -460 0 0 0.3 0.3 {}
T {tracks while inn is high, sized as the master} 1100 -425 0 0 0.2 0.2 {}
T {2x bias diode,
200 uA per side} -160 -225 0 0 0.2 0.2 {}
T {track pair, twice the hold width,
takes over at 4.8 GHz and ss
with the drawn wiring} -440 -30 0 0 0.2 0.2 {}
T {hold pair, half the track width,
regenerates within a half cycle} 450 75 0 0 0.2 0.2 {}
T {clock pair, lvt,
sinks 200 uA at 0.5 V tank cm} 440 245 0 0 0.2 0.2 {}
N 180 -200 340 -200 {lab=bias}
N 340 -200 500 -200 {lab=bias}
N 340 -200 340 -320 {lab=bias}
N 140 -230 140 -260 {lab=vdd}
N 540 -230 540 -260 {lab=vdd}
N 20 -30 20 -100 {lab=mp}
N 20 -100 140 -100 {lab=mp}
N 140 -100 260 -100 {lab=mp}
N 260 -100 260 -70 {lab=mp}
N 260 -70 260 -30 {lab=mp}
N 140 -170 140 -100 {lab=mp}
N 420 -30 420 -60 {lab=mn}
N 420 -60 420 -100 {lab=mn}
N 420 -100 540 -100 {lab=mn}
N 540 -100 660 -100 {lab=mn}
N 660 -100 660 -30 {lab=mn}
N 540 -170 540 -100 {lab=mn}
N 300 0 320 0 {lab=mn}
N 320 0 320 -60 {lab=mn}
N 320 -60 420 -60 {lab=mn}
N 380 0 360 0 {lab=mp}
N 360 0 360 -70 {lab=mp}
N 360 -70 260 -70 {lab=mp}
N 260 30 260 60 {lab=mh}
N 260 60 340 60 {lab=mh}
N 340 60 420 60 {lab=mh}
N 420 60 420 30 {lab=mh}
N 340 60 340 90 {lab=mh}
N 340 150 340 170 {lab=vss}
N 20 30 20 200 {lab=mt}
N 20 200 340 200 {lab=mt}
N 340 200 660 200 {lab=mt}
N 660 200 660 30 {lab=mt}
N 340 200 340 230 {lab=mt}
N 340 290 340 310 {lab=vss}
N 1180 -200 1340 -200 {lab=bias}
N 1340 -200 1500 -200 {lab=bias}
N 1340 -200 1340 -320 {lab=bias}
N 1140 -230 1140 -260 {lab=vdd}
N 1540 -230 1540 -260 {lab=vdd}
N 1020 -30 1020 -100 {lab=outp}
N 1020 -100 1140 -100 {lab=outp}
N 1140 -100 1260 -100 {lab=outp}
N 1260 -100 1260 -70 {lab=outp}
N 1260 -70 1260 -30 {lab=outp}
N 1140 -170 1140 -100 {lab=outp}
N 1420 -30 1420 -60 {lab=outn}
N 1420 -60 1420 -100 {lab=outn}
N 1420 -100 1540 -100 {lab=outn}
N 1540 -100 1660 -100 {lab=outn}
N 1660 -100 1660 -30 {lab=outn}
N 1540 -170 1540 -100 {lab=outn}
N 1300 0 1320 0 {lab=outn}
N 1320 0 1320 -60 {lab=outn}
N 1320 -60 1420 -60 {lab=outn}
N 1380 0 1360 0 {lab=outp}
N 1360 0 1360 -70 {lab=outp}
N 1360 -70 1260 -70 {lab=outp}
N 1260 30 1260 60 {lab=sh}
N 1260 60 1340 60 {lab=sh}
N 1340 60 1420 60 {lab=sh}
N 1420 60 1420 30 {lab=sh}
N 1340 60 1340 90 {lab=sh}
N 1340 150 1340 170 {lab=vss}
N 1020 30 1020 200 {lab=st}
N 1020 200 1340 200 {lab=st}
N 1340 200 1660 200 {lab=st}
N 1660 200 1660 30 {lab=st}
N 1340 200 1340 230 {lab=st}
N 1340 290 1340 310 {lab=vss}
N 40 -320 340 -320 {lab=bias}
N 340 -320 1340 -320 {lab=bias}
N 660 -100 800 -100 {lab=mn}
N 800 -100 800 0 {lab=mn}
N 800 0 980 0 {lab=mn}
N 20 -100 -480 -100 {lab=mp}
N -480 -100 -480 380 {lab=mp}
N -480 380 1800 380 {lab=mp}
N 1800 380 1800 0 {lab=mp}
N 1800 0 1700 0 {lab=mp}
N 1020 -100 900 -100 {lab=outp}
N 1660 -100 1880 -100 {lab=outn}
C {ipin.sym} 300 260 0 0 {name=p1 lab=inp}
C {ipin.sym} 1300 260 0 0 {name=p2 lab=inn}
C {opin.sym} 900 -100 0 1 {name=p3 lab=outp}
C {opin.sym} 1880 -100 0 0 {name=p4 lab=outn}
C {ipin.sym} 40 -320 0 0 {name=p5 lab=bias}
C {iopin.sym} -460 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -460 -390 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 1 {name=MMLP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MMLN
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 1 {name=MMTP
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MMTN
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MMHP
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 1 {name=MMHN
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 0 {name=MMCT
L=0.15
W=10
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 120 0 0 {name=MMCH
L=0.15
W=10
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -200 0 1 {name=MSLP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -200 0 0 {name=MSLN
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 1 {name=MSTP
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSTN
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSHP
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 1 {name=MSHN
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 260 0 0 {name=MSCT
L=0.15
W=10
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 120 0 0 {name=MSCH
L=0.15
W=10
nf=5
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
C {lab_pin.sym} 140 -260 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 540 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 540 -200 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 340 170 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 340 310 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1140 -260 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1140 -200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1540 -260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1540 -200 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1340 170 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1340 310 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1340 120 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1340 260 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 700 0 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 300 120 0 0 {name=l27 lab=inn}
C {lab_wire.sym} 800 -100 0 0 {name=l28 lab=mn}
C {lab_wire.sym} -480 -100 0 0 {name=l29 lab=mp}
C {lab_pin.sym} 1300 120 0 0 {name=l30 lab=inp}
C {lab_wire.sym} 420 60 0 0 {name=l31 lab=mh}
C {lab_wire.sym} 660 200 0 0 {name=l32 lab=mt}
C {lab_wire.sym} 1420 60 0 0 {name=l33 lab=sh}
C {lab_wire.sym} 1660 200 0 0 {name=l34 lab=st}
