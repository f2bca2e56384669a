v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplitude detector} -1160 -640 0 0 0.5 0.5 {}
T {Enable inverter} -1120 -360 0 0 0.3 0.3 {}
T {minimum size} -1120 -325 0 0 0.2 0.2 {}
T {Replica and reference} -600 -500 0 0 0.3 0.3 {}
T {header for divider
and replica branch} -560 -355 0 0 0.2 0.2 {}
T {sets replica current,
about 3 uA} -130 -200 0 0 0.2 0.2 {}
T {replica of one
follower at rest} -480 -95 0 0 0.2 0.2 {}
T {trimmed so vpk meets
vref at 0.9 V} -790 -170 0 0 0.2 0.2 {}
T {reference divider,
ratio of vdd like vref} -130 45 0 0 0.2 0.2 {}
T {holds follower
gates low when off} 120 -55 0 0 0.2 0.2 {}
T {Peak followers} 440 -560 0 0 0.3 0.3 {}
T {coupling, blocks tank common mode,
about 5 fF load} 140 -200 0 0 0.2 0.2 {}
T {gate bias, high-pass
corner near 40 MHz} 880 -490 0 0 0.2 0.2 {}
T {low Vt keeps follower
saturated at peaks} 520 -490 0 0 0.2 0.2 {}
T {Hold and droop} 460 -190 0 0 0.3 0.3 {}
T {follower load,
sets droop rate} 360 50 0 0 0.2 0.2 {}
T {hold, ripple
below 1 mV} 620 50 0 0 0.2 0.2 {}
T {holds vpk low
when off} 990 -55 0 0 0.2 0.2 {}
N -1020 -170 -1020 -130 {lab=#net1}
N -1020 -130 -1020 -90 {lab=#net1}
N -1060 -200 -1080 -200 {lab=en}
N -1080 -200 -1080 -130 {lab=en}
N -1080 -130 -1080 -60 {lab=en}
N -1080 -60 -1060 -60 {lab=en}
N -1140 -130 -1080 -130 {lab=en}
N -1020 -230 -1020 -260 {lab=vdd}
N -1020 -30 -1020 0 {lab=vss}
N -1020 -130 -900 -130 {lab=#net1}
N -900 -130 -900 -300 {lab=#net1}
N -900 -130 -900 200 {lab=#net1}
N -900 200 -40 200 {lab=#net1}
N -40 200 840 200 {lab=#net1}
N -900 -300 -300 -300 {lab=#net1}
N -260 -330 -260 -360 {lab=vdd}
N -260 -270 -260 -240 {lab=#net2}
N -260 -240 -260 -210 {lab=#net2}
N -260 -240 -560 -240 {lab=#net2}
N -560 -240 -560 -180 {lab=#net2}
N -260 -150 -260 -130 {lab=vb}
N -260 -130 -260 -110 {lab=vb}
N -300 -80 -320 -80 {lab=vb}
N -320 -80 -320 -130 {lab=vb}
N -320 -130 -260 -130 {lab=vb}
N -260 -50 -260 0 {lab=ref}
N -260 0 -260 30 {lab=ref}
N -560 -120 -560 0 {lab=ref}
N -560 0 -260 0 {lab=ref}
N -260 90 -260 120 {lab=vss}
N -260 -130 20 -130 {lab=vb}
N 20 -130 20 -420 {lab=vb}
N 20 -420 360 -420 {lab=vb}
N 360 -420 860 -420 {lab=vb}
N 20 -130 20 -70 {lab=vb}
N -20 -40 -40 -40 {lab=#net1}
N -40 -40 -40 200 {lab=#net1}
N 20 -10 20 20 {lab=vss}
N 140 -300 190 -300 {lab=outp}
N 1030 -300 1080 -300 {lab=outn}
N 250 -300 360 -300 {lab=gp}
N 360 -300 440 -300 {lab=gp}
N 970 -300 860 -300 {lab=gn}
N 860 -300 780 -300 {lab=gn}
N 360 -420 360 -390 {lab=vb}
N 860 -420 860 -390 {lab=vb}
N 360 -330 360 -300 {lab=gp}
N 860 -330 860 -300 {lab=gn}
N 480 -330 480 -360 {lab=vdd}
N 740 -330 740 -360 {lab=vdd}
N 480 -270 480 -240 {lab=vpk}
N 480 -240 620 -240 {lab=vpk}
N 620 -240 740 -240 {lab=vpk}
N 740 -240 740 -270 {lab=vpk}
N 620 -240 620 -100 {lab=vpk}
N 460 -70 460 -100 {lab=vpk}
N 460 -100 620 -100 {lab=vpk}
N 620 -100 660 -100 {lab=vpk}
N 660 -100 900 -100 {lab=vpk}
N 900 -100 1100 -100 {lab=vpk}
N 660 -70 660 -100 {lab=vpk}
N 900 -70 900 -100 {lab=vpk}
N 860 -40 840 -40 {lab=#net1}
N 840 -40 840 200 {lab=#net1}
N 460 -10 460 20 {lab=vss}
N 660 -10 660 20 {lab=vss}
N 900 -10 900 20 {lab=vss}
C {ipin.sym} 140 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} 1080 -300 0 1 {name=p2 lab=outn}
C {opin.sym} 1100 -100 0 0 {name=p3 lab=vpk}
C {ipin.sym} -1140 -130 0 0 {name=p4 lab=en}
C {iopin.sym} -1140 -540 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1140 -510 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -200 0 0 {name=MPEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -60 0 0 {name=MNEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 -300 0 0 {name=MPHD W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNVB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -40 0 0 {name=MNPK W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -300 3 0 {name=CCP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 1 1 {name=CCN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -360 0 0 {name=RGP L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -360 0 0 {name=RGN L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -260 -180 0 0 {name=R1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 -80 0 0 {name=MREP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -150 0 0 {name=RT L=56.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -260 60 0 0 {name=RB L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -300 0 0 {name=MDP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -300 0 1 {name=MDN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -40 0 0 {name=RS L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -40 0 0 {name=CH model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -1020 -260 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1020 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1020 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1020 -60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -260 -360 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -260 -300 0 1 {name=l6 lab=vdd}
C {lab_wire.sym} -560 0 0 0 {name=l7 lab=ref}
C {lab_pin.sym} -260 120 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -260 -80 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -280 -180 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -580 -150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -280 60 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 20 -420 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 20 20 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 360 -300 0 0 {name=l16 lab=gp}
C {lab_wire.sym} 860 -300 0 1 {name=l17 lab=gn}
C {lab_pin.sym} 340 -360 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 840 -360 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 480 -360 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 740 -360 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -300 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 740 -300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 460 20 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 660 20 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 900 20 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 440 -40 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 900 -40 0 1 {name=l28 lab=vss}
