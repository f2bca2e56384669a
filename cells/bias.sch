v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=ibias_cp}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=ibias_div}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=ibias_det}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=ibias_vco}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=vmid}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=vlo}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vhi}
C {iopin.sym} -400 -30 0 0 {name=p9 lab=vb1}
C {iopin.sym} -400 0 0 0 {name=p10 lab=vb2}
C {iopin.sym} -400 30 0 0 {name=p11 lab=vb3}
C {iopin.sym} -400 60 0 0 {name=p12 lab=en}
C {iopin.sym} -400 90 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p14 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Mstr W=4 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=stop}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {string switch, 6 mV drop} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 0 0 0 {name=Rs1 L=24.122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=stop}
C {lab_pin.sym} 1080 30 0 0 {name=l14 lab=vhi}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=vss}
T {25.0 kOhm string segment} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=Rs2 L=11.77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l16 lab=vhi}
C {lab_pin.sym} 1440 30 0 0 {name=l17 lab=vc3}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=vss}
T {12.5 kOhm string segment} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=Rs3 L=6.006 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=vc3}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=vref}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=vss}
T {6.7 kOhm string segment} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=Rs4 L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 0 250 0 0 {name=l23 lab=vmid}
C {lab_pin.sym} -20 220 0 1 {name=l24 lab=vss}
T {2.2 kOhm string segment} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 220 0 0 {name=Rs5 L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 190 0 0 {name=l25 lab=vmid}
C {lab_pin.sym} 360 250 0 0 {name=l26 lab=vc2}
C {lab_pin.sym} 340 220 0 0 {name=l27 lab=vss}
T {2.2 kOhm string segment} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 220 0 0 {name=Rs6 L=11.276 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 190 0 0 {name=l28 lab=vc2}
C {lab_pin.sym} 720 250 0 0 {name=l29 lab=vc1}
C {lab_pin.sym} 700 220 0 0 {name=l30 lab=vss}
T {12.0 kOhm string segment} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 220 0 0 {name=Rs7 L=3.011 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 190 0 0 {name=l31 lab=vc1}
C {lab_pin.sym} 1080 250 0 0 {name=l32 lab=vlo}
C {lab_pin.sym} 1060 220 0 0 {name=l33 lab=vss}
T {3.6 kOhm string segment} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 220 0 0 {name=Rs8 L=13.791 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 190 0 0 {name=l34 lab=vlo}
C {lab_pin.sym} 1440 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1420 220 0 0 {name=l36 lab=vss}
T {14.5 kOhm string segment} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 220 0 0 {name=Rset L=77.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 190 0 0 {name=l37 lab=vset}
C {lab_pin.sym} 1800 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1780 220 0 0 {name=l39 lab=vss}
T {18 kOhm, vdd/2 gives 50 uA} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mmaster W=2 L=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l40 lab=vset}
C {lab_pin.sym} -20 440 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 20 410 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l43 lab=vdd}
T {50 uA master, 10 units} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=Motail W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l44 lab=ot}
C {lab_pin.sym} 340 440 0 0 {name=l45 lab=vc2}
C {lab_pin.sym} 380 470 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 380 440 0 0 {name=l47 lab=vss}
T {8 uA tail, slews pg 2 V/us} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=Moina W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l48 lab=oa}
C {lab_pin.sym} 700 440 0 0 {name=l49 lab=vset}
C {lab_pin.sym} 740 470 0 0 {name=l50 lab=ot}
C {lab_pin.sym} 740 440 0 0 {name=l51 lab=vss}
T {amplifier input pair} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=Moinb W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 1060 440 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 1100 470 0 0 {name=l54 lab=ot}
C {lab_pin.sym} 1100 440 0 0 {name=l55 lab=vss}
T {amplifier input pair} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=Moloada W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l56 lab=oa}
C {lab_pin.sym} 1420 440 0 0 {name=l57 lab=oa}
C {lab_pin.sym} 1460 410 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1460 440 0 0 {name=l59 lab=vdd}
T {mirror load} 1480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=Moloadb W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 1780 440 0 0 {name=l61 lab=oa}
C {lab_pin.sym} 1820 410 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1820 440 0 0 {name=l63 lab=vdd}
T {mirror load} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mpgpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l64 lab=pg}
C {lab_pin.sym} -20 660 0 1 {name=l65 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l67 lab=vdd}
T {turns mirrors off} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 660 0 0 {name=Ccomp model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 360 630 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 360 690 0 0 {name=l69 lab=pg}
T {dominant pole of master loop} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=Mcp W=2 L=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l70 lab=ibias_cp}
C {lab_pin.sym} 700 660 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 740 630 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l73 lab=vdd}
T {50 uA to pump} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=Mdiv W=2 L=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l74 lab=ibias_div}
C {lab_pin.sym} 1060 660 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 1100 630 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1100 660 0 0 {name=l77 lab=vdd}
T {50 uA to divider bias} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=Mdet W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l78 lab=ibias_det}
C {lab_pin.sym} 1420 660 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 1460 630 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l81 lab=vdd}
T {20 uA to detector} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=Mvb1 W=1 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l82 lab=vb1}
C {lab_pin.sym} 1780 660 0 0 {name=l83 lab=pg}
C {lab_pin.sym} 1820 630 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1820 660 0 0 {name=l85 lab=vdd}
T {10 uA into threshold diode, stiff against tank kick} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=Mdvb1 W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l86 lab=vb1}
C {lab_pin.sym} -20 880 0 1 {name=l87 lab=vb1}
C {lab_pin.sym} 20 910 0 0 {name=l88 lab=vc1}
C {lab_pin.sym} 20 880 0 0 {name=l89 lab=vss}
T {low threshold, sets section 1 centre below vc1} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=Mpdvb1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l90 lab=vb1}
C {lab_pin.sym} 340 880 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 380 910 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 380 880 0 0 {name=l93 lab=vss}
T {pulls bias low when off} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 880 0 0 {name=Cvb1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l94 lab=vb1}
C {lab_pin.sym} 720 910 0 0 {name=l95 lab=vss}
T {2 pF against tank coupling} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=Mvb2 W=1 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 910 0 0 {name=l96 lab=vb2}
C {lab_pin.sym} 1060 880 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 1100 850 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1100 880 0 0 {name=l99 lab=vdd}
T {10 uA into threshold diode, stiff against tank kick} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=Mdvb2 W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l100 lab=vb2}
C {lab_pin.sym} 1420 880 0 0 {name=l101 lab=vb2}
C {lab_pin.sym} 1460 910 0 0 {name=l102 lab=vc2}
C {lab_pin.sym} 1460 880 0 0 {name=l103 lab=vss}
T {weak inversion, tracks varactor threshold} 1480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=Mpdvb2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l104 lab=vb2}
C {lab_pin.sym} 1780 880 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 1820 910 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l107 lab=vss}
T {pulls bias low when off} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=Cvb2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l108 lab=vb2}
C {lab_pin.sym} 0 1130 0 0 {name=l109 lab=vss}
T {2 pF against tank coupling} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=Mvb3 W=1 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1130 0 0 {name=l110 lab=vb3}
C {lab_pin.sym} 340 1100 0 0 {name=l111 lab=pg}
C {lab_pin.sym} 380 1070 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l113 lab=vdd}
T {10 uA into threshold diode, stiff against tank kick} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mdvb3 W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l114 lab=vb3}
C {lab_pin.sym} 700 1100 0 0 {name=l115 lab=vb3}
C {lab_pin.sym} 740 1130 0 0 {name=l116 lab=vc3}
C {lab_pin.sym} 740 1100 0 0 {name=l117 lab=vss}
T {weak inversion, tracks varactor threshold} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=Mpdvb3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l118 lab=vb3}
C {lab_pin.sym} 1060 1100 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 1100 1130 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1100 1100 0 0 {name=l121 lab=vss}
T {pulls bias low when off} 1120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1100 0 0 {name=Cvb3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 0 {name=l122 lab=vb3}
C {lab_pin.sym} 1440 1130 0 0 {name=l123 lab=vss}
T {2 pF against tank coupling} 1480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=Cvref model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l124 lab=vref}
C {lab_pin.sym} 1800 1130 0 0 {name=l125 lab=vss}
T {2 pF decoupling} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=Cvmid model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l126 lab=vmid}
C {lab_pin.sym} 0 1350 0 0 {name=l127 lab=vss}
T {2 pF decoupling} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=Rs1b L=24.122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l128 lab=stop}
C {lab_pin.sym} 0 1630 0 0 {name=l129 lab=vhi}
C {lab_pin.sym} -20 1600 0 1 {name=l130 lab=vss}
T {parallel copy of Rs1} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1600 0 0 {name=Rs1c L=24.122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1570 0 0 {name=l131 lab=stop}
C {lab_pin.sym} 360 1630 0 0 {name=l132 lab=vhi}
C {lab_pin.sym} 340 1600 0 1 {name=l133 lab=vss}
T {parallel copy of Rs1} 400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1600 0 0 {name=Rs1d L=24.122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1570 0 0 {name=l134 lab=stop}
C {lab_pin.sym} 720 1630 0 0 {name=l135 lab=vhi}
C {lab_pin.sym} 700 1600 0 1 {name=l136 lab=vss}
T {parallel copy of Rs1} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1600 0 0 {name=Rs2b L=11.77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1570 0 0 {name=l137 lab=vhi}
C {lab_pin.sym} 1080 1630 0 0 {name=l138 lab=vc3}
C {lab_pin.sym} 1060 1600 0 1 {name=l139 lab=vss}
T {parallel copy of Rs2} 1120 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1600 0 0 {name=Rs2c L=11.77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1570 0 0 {name=l140 lab=vhi}
C {lab_pin.sym} 1440 1630 0 0 {name=l141 lab=vc3}
C {lab_pin.sym} 1420 1600 0 1 {name=l142 lab=vss}
T {parallel copy of Rs2} 1480 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1600 0 0 {name=Rs2d L=11.77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l143 lab=vhi}
C {lab_pin.sym} 1800 1630 0 0 {name=l144 lab=vc3}
C {lab_pin.sym} 1780 1600 0 1 {name=l145 lab=vss}
T {parallel copy of Rs2} 1840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1820 0 0 {name=Rs3b L=6.006 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 0 {name=l146 lab=vc3}
C {lab_pin.sym} 0 1850 0 0 {name=l147 lab=vref}
C {lab_pin.sym} -20 1820 0 1 {name=l148 lab=vss}
T {parallel copy of Rs3} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1820 0 0 {name=Rs3c L=6.006 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1790 0 0 {name=l149 lab=vc3}
C {lab_pin.sym} 360 1850 0 0 {name=l150 lab=vref}
C {lab_pin.sym} 340 1820 0 1 {name=l151 lab=vss}
T {parallel copy of Rs3} 400 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1820 0 0 {name=Rs3d L=6.006 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1790 0 0 {name=l152 lab=vc3}
C {lab_pin.sym} 720 1850 0 0 {name=l153 lab=vref}
C {lab_pin.sym} 700 1820 0 1 {name=l154 lab=vss}
T {parallel copy of Rs3} 760 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1820 0 0 {name=Rs4b L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1790 0 0 {name=l155 lab=vref}
C {lab_pin.sym} 1080 1850 0 0 {name=l156 lab=vmid}
C {lab_pin.sym} 1060 1820 0 1 {name=l157 lab=vss}
T {parallel copy of Rs4} 1120 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1820 0 0 {name=Rs4c L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1790 0 0 {name=l158 lab=vref}
C {lab_pin.sym} 1440 1850 0 0 {name=l159 lab=vmid}
C {lab_pin.sym} 1420 1820 0 1 {name=l160 lab=vss}
T {parallel copy of Rs4} 1480 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1820 0 0 {name=Rs4d L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1790 0 0 {name=l161 lab=vref}
C {lab_pin.sym} 1800 1850 0 0 {name=l162 lab=vmid}
C {lab_pin.sym} 1780 1820 0 1 {name=l163 lab=vss}
T {parallel copy of Rs4} 1840 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2040 0 0 {name=Rs5b L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2010 0 0 {name=l164 lab=vmid}
C {lab_pin.sym} 0 2070 0 0 {name=l165 lab=vc2}
C {lab_pin.sym} -20 2040 0 1 {name=l166 lab=vss}
T {parallel copy of Rs5} 40 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2040 0 0 {name=Rs5c L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 2010 0 0 {name=l167 lab=vmid}
C {lab_pin.sym} 360 2070 0 0 {name=l168 lab=vc2}
C {lab_pin.sym} 340 2040 0 1 {name=l169 lab=vss}
T {parallel copy of Rs5} 400 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 2040 0 0 {name=Rs5d L=1.614 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 2010 0 0 {name=l170 lab=vmid}
C {lab_pin.sym} 720 2070 0 0 {name=l171 lab=vc2}
C {lab_pin.sym} 700 2040 0 1 {name=l172 lab=vss}
T {parallel copy of Rs5} 760 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 2040 0 0 {name=Rs6b L=11.276 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 2010 0 0 {name=l173 lab=vc2}
C {lab_pin.sym} 1080 2070 0 0 {name=l174 lab=vc1}
C {lab_pin.sym} 1060 2040 0 1 {name=l175 lab=vss}
T {parallel copy of Rs6} 1120 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 2040 0 0 {name=Rs6c L=11.276 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 2010 0 0 {name=l176 lab=vc2}
C {lab_pin.sym} 1440 2070 0 0 {name=l177 lab=vc1}
C {lab_pin.sym} 1420 2040 0 1 {name=l178 lab=vss}
T {parallel copy of Rs6} 1480 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2040 0 0 {name=Rs6d L=11.276 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2010 0 0 {name=l179 lab=vc2}
C {lab_pin.sym} 1800 2070 0 0 {name=l180 lab=vc1}
C {lab_pin.sym} 1780 2040 0 1 {name=l181 lab=vss}
T {parallel copy of Rs6} 1840 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2260 0 0 {name=Rs7b L=3.011 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2230 0 0 {name=l182 lab=vc1}
C {lab_pin.sym} 0 2290 0 0 {name=l183 lab=vlo}
C {lab_pin.sym} -20 2260 0 1 {name=l184 lab=vss}
T {parallel copy of Rs7} 40 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2260 0 0 {name=Rs7c L=3.011 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 2230 0 0 {name=l185 lab=vc1}
C {lab_pin.sym} 360 2290 0 0 {name=l186 lab=vlo}
C {lab_pin.sym} 340 2260 0 1 {name=l187 lab=vss}
T {parallel copy of Rs7} 400 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 2260 0 0 {name=Rs7d L=3.011 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 2230 0 0 {name=l188 lab=vc1}
C {lab_pin.sym} 720 2290 0 0 {name=l189 lab=vlo}
C {lab_pin.sym} 700 2260 0 1 {name=l190 lab=vss}
T {parallel copy of Rs7} 760 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 2260 0 0 {name=Rs8b L=13.791 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 2230 0 0 {name=l191 lab=vlo}
C {lab_pin.sym} 1080 2290 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 1060 2260 0 1 {name=l193 lab=vss}
T {parallel copy of Rs8} 1120 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 2260 0 0 {name=Rs8c L=13.791 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 2230 0 0 {name=l194 lab=vlo}
C {lab_pin.sym} 1440 2290 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1420 2260 0 1 {name=l196 lab=vss}
T {parallel copy of Rs8} 1480 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2260 0 0 {name=Rs8d L=13.791 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2230 0 0 {name=l197 lab=vlo}
C {lab_pin.sym} 1800 2290 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1780 2260 0 1 {name=l199 lab=vss}
T {parallel copy of Rs8} 1840 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=Msupu W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=l200 lab=vc3}
C {lab_pin.sym} 340 1320 0 1 {name=l201 lab=vset}
C {lab_pin.sym} 380 1350 0 0 {name=l202 lab=sn}
C {lab_pin.sym} 380 1320 0 0 {name=l203 lab=vc3}
T {on while vset is a threshold below vc3, off in steady state} 400 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=Msudis W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l204 lab=sn}
C {lab_pin.sym} 700 1320 0 1 {name=l205 lab=vset}
C {lab_pin.sym} 740 1350 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 740 1320 0 0 {name=l207 lab=vss}
T {ends the start-up once the master runs} 760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=Msurst W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 0 {name=l208 lab=sn}
C {lab_pin.sym} 1060 1320 0 1 {name=l209 lab=enb}
C {lab_pin.sym} 1100 1350 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1100 1320 0 0 {name=l211 lab=vss}
T {holds start-up off in standby} 1120 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=Msu W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 0 {name=l212 lab=pg}
C {lab_pin.sym} 1420 1320 0 1 {name=l213 lab=sn}
C {lab_pin.sym} 1460 1350 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1460 1320 0 0 {name=l215 lab=vss}
T {start-up pull-down of pg, about 150 uA} 1480 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1320 0 0 {name=Cvlo model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1800 1290 0 0 {name=l216 lab=vlo}
C {lab_pin.sym} 1800 1350 0 0 {name=l217 lab=vss}
T {6 pF, holds the kickback within 1 %} 1840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=Msuip W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} -20 1540 0 1 {name=l219 lab=sn}
C {lab_pin.sym} 20 1570 0 0 {name=l220 lab=snb}
C {lab_pin.sym} 20 1540 0 0 {name=l221 lab=vdd}
T {start-up flag inverter, trips low} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=Msuin W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=l222 lab=snb}
C {lab_pin.sym} 340 1540 0 1 {name=l223 lab=sn}
C {lab_pin.sym} 380 1570 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 380 1540 0 0 {name=l225 lab=vss}
T {start-up flag inverter, trips low} 400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1540 0 0 {name=Mvbpu1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1060 1540 0 1 {name=l227 lab=snb}
C {lab_pin.sym} 1100 1570 0 0 {name=l228 lab=vb1}
C {lab_pin.sym} 1100 1540 0 0 {name=l229 lab=vdd}
T {charges the gate bias during start-up, the diode then clamps it} 1120 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=Mvbpu2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1420 1540 0 1 {name=l231 lab=snb}
C {lab_pin.sym} 1460 1570 0 0 {name=l232 lab=vb2}
C {lab_pin.sym} 1460 1540 0 0 {name=l233 lab=vdd}
T {charges the gate bias during start-up, the diode then clamps it} 1480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=Mvbpu3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1780 1540 0 1 {name=l235 lab=snb}
C {lab_pin.sym} 1820 1570 0 0 {name=l236 lab=vb3}
C {lab_pin.sym} 1820 1540 0 0 {name=l237 lab=vdd}
T {charges the gate bias during start-up, the diode then clamps it} 1840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1320 0 0 {name=Cvhi model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 1290 0 0 {name=l238 lab=vhi}
C {lab_pin.sym} 2160 1350 0 0 {name=l239 lab=vss}
T {2 pF against comparator kickback} 2200 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=Mcpa W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} -20 2500 0 1 {name=l241 lab=pgc}
C {lab_pin.sym} 20 2530 0 0 {name=l242 lab=ca}
C {lab_pin.sym} 20 2500 0 0 {name=l243 lab=vdd}
T {threshold loop mirror, long for supply rejection} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2500 0 0 {name=Mcpb W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2470 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 340 2500 0 1 {name=l245 lab=pgc}
C {lab_pin.sym} 380 2530 0 0 {name=l246 lab=pgc}
C {lab_pin.sym} 380 2500 0 0 {name=l247 lab=vdd}
T {threshold loop mirror diode} 400 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2500 0 0 {name=Mca W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2470 0 0 {name=l248 lab=ca}
C {lab_pin.sym} 700 2500 0 1 {name=l249 lab=ca}
C {lab_pin.sym} 740 2530 0 0 {name=l250 lab=ce}
C {lab_pin.sym} 740 2500 0 0 {name=l251 lab=vss}
T {level shift over the diode} 760 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2500 0 0 {name=Mcb W=16 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2470 0 0 {name=l252 lab=pgc}
C {lab_pin.sym} 1060 2500 0 1 {name=l253 lab=ca}
C {lab_pin.sym} 1100 2530 0 0 {name=l254 lab=cr}
C {lab_pin.sym} 1100 2500 0 0 {name=l255 lab=vss}
T {twice Mca, puts the diode voltage plus 18 mV on Rc} 1120 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2500 0 0 {name=Mcd W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2470 0 0 {name=l256 lab=ce}
C {lab_pin.sym} 1420 2500 0 1 {name=l257 lab=ce}
C {lab_pin.sym} 1460 2530 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 1460 2500 0 0 {name=l259 lab=vss}
T {threshold diode, falls with temperature} 1480 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2500 0 0 {name=Ccr model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2470 0 0 {name=l260 lab=cr}
C {lab_pin.sym} 1800 2530 0 0 {name=l261 lab=vss}
T {holds cr, whose only load is Rc} 1840 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2720 0 0 {name=Rc L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2690 0 0 {name=l262 lab=cr}
C {lab_pin.sym} 0 2750 0 0 {name=l263 lab=vss}
C {lab_pin.sym} -20 2720 0 1 {name=l264 lab=vss}
T {diode voltage over Rc, 10 uA} 40 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2720 0 0 {name=Mcsn W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2690 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 340 2720 0 1 {name=l266 lab=pgc}
C {lab_pin.sym} 380 2750 0 0 {name=l267 lab=csn}
C {lab_pin.sym} 380 2720 0 0 {name=l268 lab=vdd}
T {start-up sense, lifts csn once the loop runs} 400 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2720 0 0 {name=Mcsl W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2690 0 0 {name=l269 lab=csn}
C {lab_pin.sym} 700 2720 0 1 {name=l270 lab=en}
C {lab_pin.sym} 740 2750 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 740 2720 0 0 {name=l272 lab=vss}
T {weak pull-down of csn, under 1 uA} 760 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2720 0 0 {name=Mcsu W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2690 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1060 2720 0 1 {name=l274 lab=csn}
C {lab_pin.sym} 1100 2750 0 0 {name=l275 lab=ca}
C {lab_pin.sym} 1100 2720 0 0 {name=l276 lab=vdd}
T {start-up, feeds ca while csn is low} 1120 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2720 0 0 {name=Mcsh W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2690 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1420 2720 0 1 {name=l278 lab=en}
C {lab_pin.sym} 1460 2750 0 0 {name=l279 lab=csn}
C {lab_pin.sym} 1460 2720 0 0 {name=l280 lab=vdd}
T {holds the start-up off in standby} 1480 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2720 0 0 {name=Cpgc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2690 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1800 2750 0 0 {name=l282 lab=pgc}
T {slows the threshold loop's gate} 1840 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2940 0 0 {name=Mcoff W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} -20 2940 0 1 {name=l284 lab=en}
C {lab_pin.sym} 20 2970 0 0 {name=l285 lab=pgc}
C {lab_pin.sym} 20 2940 0 0 {name=l286 lab=vdd}
T {turns the threshold loop off} 40 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2940 0 0 {name=Mppa W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2910 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 340 2940 0 1 {name=l288 lab=pgp}
C {lab_pin.sym} 380 2970 0 0 {name=l289 lab=pn}
C {lab_pin.sym} 380 2940 0 0 {name=l290 lab=vdd}
T {PTAT loop mirror, long for supply rejection} 400 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2940 0 0 {name=Mppb W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2910 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 700 2940 0 1 {name=l292 lab=pgp}
C {lab_pin.sym} 740 2970 0 0 {name=l293 lab=pgp}
C {lab_pin.sym} 740 2940 0 0 {name=l294 lab=vdd}
T {PTAT loop mirror diode} 760 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2940 0 0 {name=Mp1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2910 0 0 {name=l295 lab=pn}
C {lab_pin.sym} 1060 2940 0 1 {name=l296 lab=pn}
C {lab_pin.sym} 1100 2970 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1100 2940 0 0 {name=l298 lab=vss}
T {weak inversion unit} 1120 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2940 0 0 {name=Mp2 W=8 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2910 0 0 {name=l299 lab=pgp}
C {lab_pin.sym} 1420 2940 0 1 {name=l300 lab=pn}
C {lab_pin.sym} 1460 2970 0 0 {name=l301 lab=ps}
C {lab_pin.sym} 1460 2940 0 0 {name=l302 lab=vss}
T {eight units, nVt ln 8 on Rp} 1480 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2940 0 0 {name=Cps model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2910 0 0 {name=l303 lab=ps}
C {lab_pin.sym} 1800 2970 0 0 {name=l304 lab=vss}
T {holds ps, whose only load is Rp} 1840 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3160 0 0 {name=Rp L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3130 0 0 {name=l305 lab=ps}
C {lab_pin.sym} 0 3190 0 0 {name=l306 lab=vss}
C {lab_pin.sym} -20 3160 0 1 {name=l307 lab=vss}
T {sets the PTAT current} 40 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 3160 0 0 {name=Mpsn W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 3130 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 340 3160 0 1 {name=l309 lab=pgp}
C {lab_pin.sym} 380 3190 0 0 {name=l310 lab=psn}
C {lab_pin.sym} 380 3160 0 0 {name=l311 lab=vdd}
T {start-up sense} 400 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3160 0 0 {name=Mpsl W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3130 0 0 {name=l312 lab=psn}
C {lab_pin.sym} 700 3160 0 1 {name=l313 lab=en}
C {lab_pin.sym} 740 3190 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 740 3160 0 0 {name=l315 lab=vss}
T {weak pull-down of psn} 760 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3160 0 0 {name=Mpsu W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3130 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 1060 3160 0 1 {name=l317 lab=psn}
C {lab_pin.sym} 1100 3190 0 0 {name=l318 lab=pn}
C {lab_pin.sym} 1100 3160 0 0 {name=l319 lab=vdd}
T {start-up, feeds pn while psn is low} 1120 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3160 0 0 {name=Mpsh W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3130 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 1420 3160 0 1 {name=l321 lab=en}
C {lab_pin.sym} 1460 3190 0 0 {name=l322 lab=psn}
C {lab_pin.sym} 1460 3160 0 0 {name=l323 lab=vdd}
T {holds the start-up off in standby} 1480 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3160 0 0 {name=Cpgp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3130 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 1800 3190 0 0 {name=l325 lab=pgp}
T {slows the PTAT loop's gate} 1840 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=Mpoff W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} -20 3380 0 1 {name=l327 lab=en}
C {lab_pin.sym} 20 3410 0 0 {name=l328 lab=pgp}
C {lab_pin.sym} 20 3380 0 0 {name=l329 lab=vdd}
T {turns the PTAT loop off} 40 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 3380 0 0 {name=Msc W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 3350 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 340 3380 0 1 {name=l331 lab=pgc}
C {lab_pin.sym} 380 3410 0 0 {name=l332 lab=ns}
C {lab_pin.sym} 380 3380 0 0 {name=l333 lab=vdd}
T {falling share of the sum} 400 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3380 0 0 {name=Msp W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3350 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 700 3380 0 1 {name=l335 lab=pgp}
C {lab_pin.sym} 740 3410 0 0 {name=l336 lab=ns}
C {lab_pin.sym} 740 3380 0 0 {name=l337 lab=vdd}
T {rising share of the sum} 760 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3380 0 0 {name=Mns W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3350 0 0 {name=l338 lab=ns}
C {lab_pin.sym} 1060 3380 0 1 {name=l339 lab=ns}
C {lab_pin.sym} 1100 3410 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1100 3380 0 0 {name=l341 lab=vss}
T {sum diode, 10 uA} 1120 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3380 0 0 {name=Mnsoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3350 0 0 {name=l342 lab=ns}
C {lab_pin.sym} 1420 3380 0 1 {name=l343 lab=enb}
C {lab_pin.sym} 1460 3410 0 0 {name=l344 lab=vss}
C {lab_pin.sym} 1460 3380 0 0 {name=l345 lab=vss}
T {turns the outputs off} 1480 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3380 0 0 {name=Mpgs W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3350 0 0 {name=l346 lab=pgs}
C {lab_pin.sym} 1780 3380 0 1 {name=l347 lab=ns}
C {lab_pin.sym} 1820 3410 0 0 {name=l348 lab=vss}
C {lab_pin.sym} 1820 3380 0 0 {name=l349 lab=vss}
T {copy to the PMOS rail} 1840 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mpgsd W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} -20 3600 0 1 {name=l351 lab=pgs}
C {lab_pin.sym} 20 3630 0 0 {name=l352 lab=pgs}
C {lab_pin.sym} 20 3600 0 0 {name=l353 lab=vdd}
T {PMOS rail diode, 10 uA} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 3600 0 0 {name=Mpgsoff W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3570 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 340 3600 0 1 {name=l355 lab=en}
C {lab_pin.sym} 380 3630 0 0 {name=l356 lab=pgs}
C {lab_pin.sym} 380 3600 0 0 {name=l357 lab=vdd}
T {turns the PMOS rail off} 400 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3600 0 0 {name=Mvco W=4 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3570 0 0 {name=l358 lab=vcos}
C {lab_pin.sym} 700 3600 0 1 {name=l359 lab=ns}
C {lab_pin.sym} 740 3630 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 740 3600 0 0 {name=l361 lab=vss}
T {50 uA to the oscillator} 760 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3600 0 0 {name=Mvcoc W=4 L=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3570 0 0 {name=l362 lab=ibias_vco}
C {lab_pin.sym} 1060 3600 0 1 {name=l363 lab=vcas}
C {lab_pin.sym} 1100 3630 0 0 {name=l364 lab=vcos}
C {lab_pin.sym} 1100 3600 0 0 {name=l365 lab=vss}
T {cascode, holds the current against the port voltage} 1120 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3600 0 0 {name=Mcasp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3570 0 0 {name=l366 lab=vdd}
C {lab_pin.sym} 1420 3600 0 1 {name=l367 lab=pgs}
C {lab_pin.sym} 1460 3630 0 0 {name=l368 lab=vcas}
C {lab_pin.sym} 1460 3600 0 0 {name=l369 lab=vdd}
T {5 uA into the cascode bias} 1480 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3600 0 0 {name=Mcas W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 0 {name=l370 lab=vcas}
C {lab_pin.sym} 1780 3600 0 1 {name=l371 lab=vcas}
C {lab_pin.sym} 1820 3630 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 1820 3600 0 0 {name=l373 lab=vss}
T {cascode bias, a narrow diode} 1840 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3820 0 0 {name=Mcasoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3790 0 0 {name=l374 lab=vcas}
C {lab_pin.sym} -20 3820 0 1 {name=l375 lab=enb}
C {lab_pin.sym} 20 3850 0 0 {name=l376 lab=vss}
C {lab_pin.sym} 20 3820 0 0 {name=l377 lab=vss}
T {pulls the cascode bias low when off} 40 3860 0 0 0.2 0.2 {}
