v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplitude detector} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=outn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vpk}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=en}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {en inverter, minimum size} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 2 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {en inverter, minimum size} 300 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPHD W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=vdde}
C {lab_pin.sym} 500 0 2 0 {name=l10 lab=enb}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {header for divider and replica branch} 560 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNVB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 760 0 2 0 {name=l14 lab=enb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {holds follower gates low when off} 820 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNPK W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vpk}
C {lab_pin.sym} 1020 0 2 0 {name=l18 lab=enb}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {holds vpk low when off} 1080 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CCP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=gp}
T {blocks tank common mode, about 5 fF load} 1340 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CCN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=gn}
T {blocks tank common mode, about 5 fF load} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=RGP L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 260 230 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 240 200 2 0 {name=l27 lab=vss}
T {gate bias, high-pass corner near 40 MHz} 300 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 200 0 0 {name=RGN L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 520 230 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 500 200 2 0 {name=l30 lab=vss}
T {gate bias, high-pass corner near 40 MHz} 560 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 200 0 0 {name=R1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l31 lab=vdde}
C {lab_pin.sym} 780 230 0 0 {name=l32 lab=vb}
C {lab_pin.sym} 760 200 2 0 {name=l33 lab=vss}
T {sets replica current, about 3 uA} 820 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MREP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 1020 200 2 0 {name=l35 lab=vb}
C {lab_pin.sym} 1060 230 0 0 {name=l36 lab=ref}
C {lab_pin.sym} 1060 200 0 0 {name=l37 lab=vss}
T {replica of one follower at rest} 1080 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=RT L=56.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l38 lab=vdde}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 1280 200 2 0 {name=l40 lab=vss}
T {trimmed so vpk meets vref at 0.9 V} 1340 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RB L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=ref}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 400 2 0 {name=l43 lab=vss}
T {reference divider, ratio of vdd like vref} 40 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 400 0 0 {name=MDP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 240 400 2 0 {name=l45 lab=gp}
C {lab_pin.sym} 280 430 0 0 {name=l46 lab=vpk}
C {lab_pin.sym} 280 400 0 0 {name=l47 lab=vss}
T {low Vt keeps follower saturated at peaks} 300 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MDN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 500 400 2 0 {name=l49 lab=gn}
C {lab_pin.sym} 540 430 0 0 {name=l50 lab=vpk}
C {lab_pin.sym} 540 400 0 0 {name=l51 lab=vss}
T {low Vt keeps follower saturated at peaks} 560 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 400 0 0 {name=RS L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 370 0 0 {name=l52 lab=vpk}
C {lab_pin.sym} 780 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 760 400 2 0 {name=l54 lab=vss}
T {follower load, sets droop rate} 820 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CH model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l55 lab=vpk}
C {lab_pin.sym} 1040 430 0 0 {name=l56 lab=vss}
T {hold, ripple below 1 mV} 1080 435 0 0 0.15 0.15 {}
