v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=up}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=upb}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=dn}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=preset}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=vmid}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -30 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -400 0 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Meninvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Meninvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {enable inverter} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Mprinvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=presetb}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=preset}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {preset inverter} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=Mprinvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=presetb}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {preset inverter} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mibsw W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {opens bias input when disabled} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mibd W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {50 uA diode, unit of the sink} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mnbpd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=nb}
C {lab_pin.sym} -20 220 0 1 {name=l26 lab=enb}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {turns mirrors off} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=Msink W=20 L=1 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l29 lab=nsrc}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=vss}
T {500 uA sink, 10 units, for the linear detector's gain} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=Mpref W=20 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 740 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=vss}
T {100 uA into source diode} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=Mpbd W=40 L=0.5 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 250 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1100 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l40 lab=vdd}
T {source diode, two units for speed} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=Msrc W=40 L=0.5 nf=4 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l41 lab=psrc}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1460 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l44 lab=vdd}
T {450 uA source, 9 units} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=Mtrim W=40 L=2 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l45 lab=psrc}
C {lab_pin.sym} 1780 220 0 0 {name=l46 lab=pc}
C {lab_pin.sym} 1820 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 220 0 0 {name=l48 lab=vdd}
T {integral trim, long for low gain, two units for range} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mpbpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=pb}
C {lab_pin.sym} -20 440 0 1 {name=l50 lab=en}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {turns sources off} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=Mupout W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l53 lab=vctrl}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 380 410 0 0 {name=l55 lab=psrc}
C {lab_pin.sym} 380 440 0 0 {name=l56 lab=vdd}
T {wide, source keeps headroom at vctrl 1.40 V} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=Mupdump W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=dump}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=up}
C {lab_pin.sym} 740 410 0 0 {name=l59 lab=psrc}
C {lab_pin.sym} 740 440 0 0 {name=l60 lab=vdd}
T {matches output switch} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=Mdnout W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} 1060 440 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1100 470 0 0 {name=l63 lab=nsrc}
C {lab_pin.sym} 1100 440 0 0 {name=l64 lab=vss}
T {low drop at vctrl 0.35 V} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mdndump W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l65 lab=dump}
C {lab_pin.sym} 1420 440 0 0 {name=l66 lab=dnb}
C {lab_pin.sym} 1460 470 0 0 {name=l67 lab=nsrc}
C {lab_pin.sym} 1460 440 0 0 {name=l68 lab=vss}
T {matches output switch} 1480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=Mtailn W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 1780 440 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1820 470 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 440 0 0 {name=l72 lab=vss}
T {20 uA tail} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mina W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=an}
C {lab_pin.sym} -20 660 0 1 {name=l74 lab=dump}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=tn}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
T {input pair, vctrl above 0.65 V} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=Minb W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l77 lab=bn}
C {lab_pin.sym} 340 660 0 0 {name=l78 lab=sense}
C {lab_pin.sym} 380 690 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 380 660 0 0 {name=l80 lab=vss}
T {input pair, vctrl above 0.65 V} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 660 0 0 {name=Mloada W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=an}
C {lab_pin.sym} 700 660 0 0 {name=l82 lab=an}
C {lab_pin.sym} 740 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l84 lab=vdd}
T {lvt keeps pair drains above 1.1 V} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 660 0 0 {name=Mloadb W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l85 lab=bn}
C {lab_pin.sym} 1060 660 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 1100 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1100 660 0 0 {name=l88 lab=vdd}
T {lvt keeps pair drains above 1.1 V} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 660 0 0 {name=Moutn W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 1420 660 0 0 {name=l90 lab=an}
C {lab_pin.sym} 1460 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l92 lab=vdd}
T {sources into pb} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 660 0 0 {name=Mfoldn W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l93 lab=ap}
C {lab_pin.sym} 1780 660 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 660 0 0 {name=l96 lab=vdd}
T {folds to the sinking mirror} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=Mintn W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l97 lab=pc}
C {lab_pin.sym} -20 880 0 1 {name=l98 lab=an}
C {lab_pin.sym} 20 850 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vdd}
T {copy of sourcing output} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=Mptref W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l101 lab=pt}
C {lab_pin.sym} 340 880 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 380 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 880 0 0 {name=l104 lab=vss}
T {20 uA into tail diode} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=Mptd W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 910 0 0 {name=l105 lab=pt}
C {lab_pin.sym} 700 880 0 0 {name=l106 lab=pt}
C {lab_pin.sym} 740 850 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 740 880 0 0 {name=l108 lab=vdd}
T {tail diode} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=Mptpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 910 0 0 {name=l109 lab=pt}
C {lab_pin.sym} 1060 880 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1100 850 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1100 880 0 0 {name=l112 lab=vdd}
T {turns tail off} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=Mtailp W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l113 lab=tp}
C {lab_pin.sym} 1420 880 0 0 {name=l114 lab=pt}
C {lab_pin.sym} 1460 850 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1460 880 0 0 {name=l116 lab=vdd}
T {20 uA tail} 1480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 880 0 0 {name=Mipa W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 910 0 0 {name=l117 lab=ap}
C {lab_pin.sym} 1780 880 0 0 {name=l118 lab=dump}
C {lab_pin.sym} 1820 850 0 0 {name=l119 lab=tp}
C {lab_pin.sym} 1820 880 0 0 {name=l120 lab=vdd}
T {lvt pair, vctrl below 1.0 V} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=Mipb W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l121 lab=bp}
C {lab_pin.sym} -20 1100 0 1 {name=l122 lab=sense}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=tp}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vdd}
T {lvt pair, vctrl below 1.0 V} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=Mloadc W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l125 lab=ap}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=ap}
C {lab_pin.sym} 380 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l128 lab=vss}
T {mirror diode} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mloadd W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l129 lab=bp}
C {lab_pin.sym} 700 1100 0 0 {name=l130 lab=bp}
C {lab_pin.sym} 740 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l132 lab=vss}
T {mirror diode} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=Moutp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 1060 1100 0 0 {name=l134 lab=ap}
C {lab_pin.sym} 1100 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1100 1100 0 0 {name=l136 lab=vss}
T {sinks from pb} 1120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mfoldp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l137 lab=an}
C {lab_pin.sym} 1420 1100 0 0 {name=l138 lab=bp}
C {lab_pin.sym} 1460 1130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l140 lab=vss}
T {folds to the sourcing mirror} 1480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=Mintp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l141 lab=pc}
C {lab_pin.sym} 1780 1100 0 0 {name=l142 lab=ap}
C {lab_pin.sym} 1820 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l144 lab=vss}
T {copy of sinking output} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=Cint model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 0 1350 0 0 {name=l146 lab=pc}
T {integral path, zero near 1 MHz, scaled with trim} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=Mpcpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1350 0 0 {name=l147 lab=pc}
C {lab_pin.sym} 340 1320 0 0 {name=l148 lab=en}
C {lab_pin.sym} 380 1290 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1320 0 0 {name=l150 lab=vdd}
T {turns trim off} 400 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=Msenn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l151 lab=sense}
C {lab_pin.sym} 700 1320 0 0 {name=l152 lab=presetb}
C {lab_pin.sym} 740 1350 0 0 {name=l153 lab=vctrl}
C {lab_pin.sym} 740 1320 0 0 {name=l154 lab=vss}
T {sense vctrl in operation} 760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=Msenp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1350 0 0 {name=l155 lab=sense}
C {lab_pin.sym} 1060 1320 0 0 {name=l156 lab=preset}
C {lab_pin.sym} 1100 1290 0 0 {name=l157 lab=vctrl}
C {lab_pin.sym} 1100 1320 0 0 {name=l158 lab=vdd}
T {sense vctrl in operation} 1120 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=Mmidn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 0 {name=l159 lab=sense}
C {lab_pin.sym} 1420 1320 0 0 {name=l160 lab=preset}
C {lab_pin.sym} 1460 1350 0 0 {name=l161 lab=vmid}
C {lab_pin.sym} 1460 1320 0 0 {name=l162 lab=vss}
T {sense vmid in preset} 1480 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=Mmidp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 0 {name=l163 lab=sense}
C {lab_pin.sym} 1780 1320 0 0 {name=l164 lab=presetb}
C {lab_pin.sym} 1820 1290 0 0 {name=l165 lab=vmid}
C {lab_pin.sym} 1820 1320 0 0 {name=l166 lab=vdd}
T {sense vmid in preset} 1840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Mpren W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l167 lab=vctrl}
C {lab_pin.sym} -20 1540 0 1 {name=l168 lab=preset}
C {lab_pin.sym} 20 1570 0 0 {name=l169 lab=dump}
C {lab_pin.sym} 20 1540 0 0 {name=l170 lab=vss}
T {dump drives vctrl in preset} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=Mprep W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1570 0 0 {name=l171 lab=vctrl}
C {lab_pin.sym} 340 1540 0 0 {name=l172 lab=presetb}
C {lab_pin.sym} 380 1510 0 0 {name=l173 lab=dump}
C {lab_pin.sym} 380 1540 0 0 {name=l174 lab=vdd}
T {dump drives vctrl in preset} 400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1540 0 0 {name=Cdump model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 720 1510 0 0 {name=l175 lab=dump}
C {lab_pin.sym} 720 1570 0 0 {name=l176 lab=vss}
T {dominant pole of replica loop} 760 1580 0 0 0.2 0.2 {}
C {capa.sym} 1080 1540 0 0 {name=Cwvctrl m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1510 0 0 {name=l177 lab=vctrl}
C {lab_pin.sym} 1080 1570 0 0 {name=l178 lab=vss}
T {estimated wire load to filter} 1120 1580 0 0 0.2 0.2 {}
C {capa.sym} 1440 1540 0 0 {name=Cwpb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1510 0 0 {name=l179 lab=pb}
C {lab_pin.sym} 1440 1570 0 0 {name=l180 lab=vss}
T {estimated wire load, long net} 1480 1580 0 0 0.2 0.2 {}
