v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=bias}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {master latch, tracks while inp is high} -100 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MMLP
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
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=mp}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {2x bias diode, 200 uA per side} 90 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -600 0 0 {name=MMLN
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
C {lab_pin.sym} 470 -570 0 1 {name=l5 lab=mn}
C {lab_pin.sym} 430 -600 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 470 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 470 -600 0 1 {name=l8 lab=vdd}
T {2x bias diode, 200 uA per side} 540 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MMTP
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
C {lab_pin.sym} 20 -480 0 1 {name=l9 lab=mn}
C {lab_pin.sym} -20 -450 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 20 -420 0 1 {name=l11 lab=mt}
C {lab_pin.sym} 20 -450 0 1 {name=l12 lab=vss}
T {track pair, twice the hold width, takes over at 4.8 GHz and ss with the drawn wiring} 90 -458 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -450 0 0 {name=MMTN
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
C {lab_pin.sym} 470 -480 0 1 {name=l13 lab=mp}
C {lab_pin.sym} 430 -450 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 470 -420 0 1 {name=l15 lab=mt}
C {lab_pin.sym} 470 -450 0 1 {name=l16 lab=vss}
T {track pair, twice the hold width, takes over at 4.8 GHz and ss with the drawn wiring} 540 -458 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MMHP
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
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=mn}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=mp}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=mh}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=vss}
T {hold pair, half the track width, regenerates within a half cycle} 90 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -300 0 0 {name=MMHN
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
C {lab_pin.sym} 470 -330 0 1 {name=l21 lab=mp}
C {lab_pin.sym} 430 -300 0 0 {name=l22 lab=mn}
C {lab_pin.sym} 470 -270 0 1 {name=l23 lab=mh}
C {lab_pin.sym} 470 -300 0 1 {name=l24 lab=vss}
T {hold pair, half the track width, regenerates within a half cycle} 540 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MMCT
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
C {lab_pin.sym} 20 -180 0 1 {name=l25 lab=mt}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 -120 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=vss}
T {lvt, sinks 200 uA at 0.5 V tank cm} 90 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -150 0 0 {name=MMCH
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
C {lab_pin.sym} 470 -180 0 1 {name=l29 lab=mh}
C {lab_pin.sym} 430 -150 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 470 -120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 470 -150 0 1 {name=l32 lab=vss}
T {lvt, sinks 200 uA at 0.5 V tank cm} 540 -158 0 0 0.2 0.2 {}
T {slave latch, tracks while inn is high} 1000 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MSLP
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
C {lab_pin.sym} 1120 -570 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1080 -600 0 0 {name=l34 lab=bias}
C {lab_pin.sym} 1120 -630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 -600 0 1 {name=l36 lab=vdd}
T {2x bias diode, 200 uA per side} 1190 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -600 0 0 {name=MSLN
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
C {lab_pin.sym} 1570 -570 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1530 -600 0 0 {name=l38 lab=bias}
C {lab_pin.sym} 1570 -630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1570 -600 0 1 {name=l40 lab=vdd}
T {2x bias diode, 200 uA per side} 1640 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=MSTP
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
C {lab_pin.sym} 1120 -480 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 1080 -450 0 0 {name=l42 lab=mp}
C {lab_pin.sym} 1120 -420 0 1 {name=l43 lab=st}
C {lab_pin.sym} 1120 -450 0 1 {name=l44 lab=vss}
T {track pair, twice the hold width, takes over at 4.8 GHz and ss with the drawn wiring} 1190 -458 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -450 0 0 {name=MSTN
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
C {lab_pin.sym} 1570 -480 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 1530 -450 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 1570 -420 0 1 {name=l47 lab=st}
C {lab_pin.sym} 1570 -450 0 1 {name=l48 lab=vss}
T {track pair, twice the hold width, takes over at 4.8 GHz and ss with the drawn wiring} 1640 -458 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MSHP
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
C {lab_pin.sym} 1120 -330 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 1120 -270 0 1 {name=l51 lab=sh}
C {lab_pin.sym} 1120 -300 0 1 {name=l52 lab=vss}
T {hold pair, half the track width, regenerates within a half cycle} 1190 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -300 0 0 {name=MSHN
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
C {lab_pin.sym} 1570 -330 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1530 -300 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1570 -270 0 1 {name=l55 lab=sh}
C {lab_pin.sym} 1570 -300 0 1 {name=l56 lab=vss}
T {hold pair, half the track width, regenerates within a half cycle} 1640 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -150 0 0 {name=MSCT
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
C {lab_pin.sym} 1120 -180 0 1 {name=l57 lab=st}
C {lab_pin.sym} 1080 -150 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 1120 -120 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 -150 0 1 {name=l60 lab=vss}
T {lvt, sinks 200 uA at 0.5 V tank cm} 1190 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 -150 0 0 {name=MSCH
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
C {lab_pin.sym} 1570 -180 0 1 {name=l61 lab=sh}
C {lab_pin.sym} 1530 -150 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 1570 -120 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1570 -150 0 1 {name=l64 lab=vss}
T {lvt, sinks 200 uA at 0.5 V tank cm} 1640 -158 0 0 0.2 0.2 {}
