v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 0 -400 0 0 0.5 0.5 {}
T {Each input edge reaches its pump switch through one complex gate and two driver stages, so the} 0 -340 0 0 0.2 0.2 {}
T {spread of up against dn stays small. The latches keep the pulse after the input falls and stop a} 0 -320 0 0 0.2 0.2 {}
T {second edge from firing before the input has been low again.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=ref}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=rst_n}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=up}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=upb}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p9 lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=xarmup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 1 {name=l1 lab=rb}
C {lab_pin.sym} -60 20 0 1 {name=l2 lab=up_ready}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=up_spent}
T {set by reset, off the edge path} 40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 360 0 0 0 {name=xarmup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 300 -20 0 1 {name=l4 lab=ref}
C {lab_pin.sym} 300 20 0 1 {name=l5 lab=up_spent}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=up_ready}
T {re-arms while ref is low} 400 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 720 0 0 0 {name=xholdup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -20 0 1 {name=l7 lab=up_g}
C {lab_pin.sym} 660 20 0 1 {name=l8 lab=up_hold_b}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=qu}
T {holds the pulse after the edge} 760 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1080 0 0 0 {name=xholdup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1020 -20 0 1 {name=l10 lab=qu}
C {lab_pin.sym} 1020 20 0 1 {name=l11 lab=rb}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=up_hold_b}
T {cleared by reset} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mupclk W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=up_g}
C {lab_pin.sym} 1420 0 0 1 {name=l14 lab=ref}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=up_stack}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=vss}
T {ref edge, wide for matching} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mupready W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=up_stack}
C {lab_pin.sym} 1780 0 0 1 {name=l18 lab=up_ready}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=up_foot}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
T {same width as the edge device} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Muphold W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=up_g}
C {lab_pin.sym} -20 220 0 1 {name=l22 lab=qu}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=up_foot}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vss}
T {static hold only} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=Muprst W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l25 lab=up_foot}
C {lab_pin.sym} 340 220 0 1 {name=l26 lab=rb}
C {lab_pin.sym} 380 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l28 lab=vss}
T {same width as the edge device} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=Muprstp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 700 220 0 1 {name=l30 lab=rb}
C {lab_pin.sym} 740 250 0 0 {name=l31 lab=up_g}
C {lab_pin.sym} 740 220 0 0 {name=l32 lab=vdd}
T {ends the pulse, wide for matching} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=Mupholdp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l33 lab=up_pull}
C {lab_pin.sym} 1060 220 0 1 {name=l34 lab=qu}
C {lab_pin.sym} 1100 250 0 0 {name=l35 lab=up_g}
C {lab_pin.sym} 1100 220 0 0 {name=l36 lab=vdd}
T {static pull-up only} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=Mupclkp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 220 0 1 {name=l38 lab=ref}
C {lab_pin.sym} 1460 250 0 0 {name=l39 lab=up_pull}
C {lab_pin.sym} 1460 220 0 0 {name=l40 lab=vdd}
T {static pull-up, light ref load} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=Mupreadyp W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1780 220 0 1 {name=l42 lab=up_ready}
C {lab_pin.sym} 1820 250 0 0 {name=l43 lab=up_pull}
C {lab_pin.sym} 1820 220 0 0 {name=l44 lab=vdd}
T {static pull-up only} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mupfirstn W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=up_g_b}
C {lab_pin.sym} -20 440 0 1 {name=l46 lab=up_g}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=vss}
T {first stage, fanout near 2} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=Mupfirstp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l50 lab=up_g}
C {lab_pin.sym} 380 470 0 0 {name=l51 lab=up_g_b}
C {lab_pin.sym} 380 440 0 0 {name=l52 lab=vdd}
T {first stage, fanout near 2} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=Muptwon W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 700 440 0 1 {name=l54 lab=up_g_b}
C {lab_pin.sym} 740 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l56 lab=vss}
T {drives the 16 um output switch gate} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=Muptwop W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 440 0 1 {name=l58 lab=up_g_b}
C {lab_pin.sym} 1100 470 0 0 {name=l59 lab=upb}
C {lab_pin.sym} 1100 440 0 0 {name=l60 lab=vdd}
T {drives the 16 um output switch gate} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mtgnup W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l61 lab=up_g_d}
C {lab_pin.sym} 1420 440 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1460 470 0 0 {name=l63 lab=up_g}
C {lab_pin.sym} 1460 440 0 0 {name=l64 lab=vss}
T {pass gate matches the first stage} 1480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=Mtgpup W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l65 lab=up_g}
C {lab_pin.sym} 1780 440 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1820 470 0 0 {name=l67 lab=up_g_d}
C {lab_pin.sym} 1820 440 0 0 {name=l68 lab=vdd}
T {pass gate matches the first stage} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Muponen W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=up}
C {lab_pin.sym} -20 660 0 1 {name=l70 lab=up_g_d}
C {lab_pin.sym} 20 690 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l72 lab=vss}
T {drives the 16 um dump switch gate} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=Muponep W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=l74 lab=up_g_d}
C {lab_pin.sym} 380 690 0 0 {name=l75 lab=up}
C {lab_pin.sym} 380 660 0 0 {name=l76 lab=vdd}
T {drives the 16 um dump switch gate} 400 700 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 720 660 0 0 {name=xarmdn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 640 0 1 {name=l77 lab=rb}
C {lab_pin.sym} 660 680 0 1 {name=l78 lab=dn_ready}
C {lab_pin.sym} 780 660 0 0 {name=l79 lab=dn_spent}
T {set by reset, off the edge path} 760 700 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1080 660 0 0 {name=xarmdn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1020 640 0 1 {name=l80 lab=fb}
C {lab_pin.sym} 1020 680 0 1 {name=l81 lab=dn_spent}
C {lab_pin.sym} 1140 660 0 0 {name=l82 lab=dn_ready}
T {re-arms while fb is low} 1120 700 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1440 660 0 0 {name=xholddn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1380 640 0 1 {name=l83 lab=dn_g}
C {lab_pin.sym} 1380 680 0 1 {name=l84 lab=dn_hold_b}
C {lab_pin.sym} 1500 660 0 0 {name=l85 lab=qd}
T {holds the pulse after the edge} 1480 700 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1800 660 0 0 {name=xholddn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 640 0 1 {name=l86 lab=qd}
C {lab_pin.sym} 1740 680 0 1 {name=l87 lab=rb}
C {lab_pin.sym} 1860 660 0 0 {name=l88 lab=dn_hold_b}
T {cleared by reset} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mdnclk W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l89 lab=dn_g}
C {lab_pin.sym} -20 880 0 1 {name=l90 lab=fb}
C {lab_pin.sym} 20 910 0 0 {name=l91 lab=dn_stack}
C {lab_pin.sym} 20 880 0 0 {name=l92 lab=vss}
T {fb edge, wide for matching} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=Mdnready W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l93 lab=dn_stack}
C {lab_pin.sym} 340 880 0 1 {name=l94 lab=dn_ready}
C {lab_pin.sym} 380 910 0 0 {name=l95 lab=dn_foot}
C {lab_pin.sym} 380 880 0 0 {name=l96 lab=vss}
T {same width as the edge device} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=Mdnhold W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l97 lab=dn_g}
C {lab_pin.sym} 700 880 0 1 {name=l98 lab=qd}
C {lab_pin.sym} 740 910 0 0 {name=l99 lab=dn_foot}
C {lab_pin.sym} 740 880 0 0 {name=l100 lab=vss}
T {static hold only} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=Mdnrst W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 0 {name=l101 lab=dn_foot}
C {lab_pin.sym} 1060 880 0 1 {name=l102 lab=rb}
C {lab_pin.sym} 1100 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1100 880 0 0 {name=l104 lab=vss}
T {same width as the edge device} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=Mdnrstp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1420 880 0 1 {name=l106 lab=rb}
C {lab_pin.sym} 1460 910 0 0 {name=l107 lab=dn_g}
C {lab_pin.sym} 1460 880 0 0 {name=l108 lab=vdd}
T {ends the pulse, wide for matching} 1480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=Mdnholdp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l109 lab=dn_pull}
C {lab_pin.sym} 1780 880 0 1 {name=l110 lab=qd}
C {lab_pin.sym} 1820 910 0 0 {name=l111 lab=dn_g}
C {lab_pin.sym} 1820 880 0 0 {name=l112 lab=vdd}
T {static pull-up only} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mdnclkp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1100 0 1 {name=l114 lab=fb}
C {lab_pin.sym} 20 1130 0 0 {name=l115 lab=dn_pull}
C {lab_pin.sym} 20 1100 0 0 {name=l116 lab=vdd}
T {static pull-up, light fb load} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=Mdnreadyp W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 340 1100 0 1 {name=l118 lab=dn_ready}
C {lab_pin.sym} 380 1130 0 0 {name=l119 lab=dn_pull}
C {lab_pin.sym} 380 1100 0 0 {name=l120 lab=vdd}
T {static pull-up only} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mdnfirstn W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l121 lab=dn_g_b}
C {lab_pin.sym} 700 1100 0 1 {name=l122 lab=dn_g}
C {lab_pin.sym} 740 1130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l124 lab=vss}
T {first stage, fanout near 2} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=Mdnfirstp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l126 lab=dn_g}
C {lab_pin.sym} 1100 1130 0 0 {name=l127 lab=dn_g_b}
C {lab_pin.sym} 1100 1100 0 0 {name=l128 lab=vdd}
T {first stage, fanout near 2} 1120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mdntwon W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l129 lab=dnb}
C {lab_pin.sym} 1420 1100 0 1 {name=l130 lab=dn_g_b}
C {lab_pin.sym} 1460 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l132 lab=vss}
T {drives the 6 um dump switch gate} 1480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=Mdntwop W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1780 1100 0 1 {name=l134 lab=dn_g_b}
C {lab_pin.sym} 1820 1130 0 0 {name=l135 lab=dnb}
C {lab_pin.sym} 1820 1100 0 0 {name=l136 lab=vdd}
T {drives the 6 um dump switch gate} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mtgndn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l137 lab=dn_g_d}
C {lab_pin.sym} -20 1320 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l139 lab=dn_g}
C {lab_pin.sym} 20 1320 0 0 {name=l140 lab=vss}
T {pass gate matches the first stage} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=Mtgpdn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=l141 lab=dn_g}
C {lab_pin.sym} 340 1320 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 380 1350 0 0 {name=l143 lab=dn_g_d}
C {lab_pin.sym} 380 1320 0 0 {name=l144 lab=vdd}
T {pass gate matches the first stage} 400 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=Mdnonen W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l145 lab=dn}
C {lab_pin.sym} 700 1320 0 1 {name=l146 lab=dn_g_d}
C {lab_pin.sym} 740 1350 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 740 1320 0 0 {name=l148 lab=vss}
T {drives the 6 um output switch gate} 760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=Mdnonep W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1060 1320 0 1 {name=l150 lab=dn_g_d}
C {lab_pin.sym} 1100 1350 0 0 {name=l151 lab=dn}
C {lab_pin.sym} 1100 1320 0 0 {name=l152 lab=vdd}
T {drives the 6 um output switch gate} 1120 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1440 1320 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1380 1300 0 1 {name=l153 lab=qu}
C {lab_pin.sym} 1380 1340 0 1 {name=l154 lab=qd}
C {lab_pin.sym} 1500 1320 0 0 {name=l155 lab=both_n}
T {both pulses on} 1480 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1800 1320 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 1300 0 1 {name=l156 lab=both_n}
C {lab_pin.sym} 1740 1340 0 1 {name=l157 lab=rst_n}
C {lab_pin.sym} 1860 1320 0 0 {name=l158 lab=rb_n}
T {rst_n holds both in reset} 1840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Mrbn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l159 lab=rb}
C {lab_pin.sym} -20 1540 0 1 {name=l160 lab=rb_n}
C {lab_pin.sym} 20 1570 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l162 lab=vss}
T {drives four latches and two gates} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=Mrbp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 340 1540 0 1 {name=l164 lab=rb_n}
C {lab_pin.sym} 380 1570 0 0 {name=l165 lab=rb}
C {lab_pin.sym} 380 1540 0 0 {name=l166 lab=vdd}
T {drives four latches and two gates} 400 1580 0 0 0.2 0.2 {}
C {capa.sym} 720 1540 0 0 {name=Cwup m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1510 0 0 {name=l167 lab=up}
C {lab_pin.sym} 720 1570 0 0 {name=l168 lab=vss}
T {estimated wire load to pump} 760 1580 0 0 0.2 0.2 {}
C {capa.sym} 1080 1540 0 0 {name=Cwupb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1510 0 0 {name=l169 lab=upb}
C {lab_pin.sym} 1080 1570 0 0 {name=l170 lab=vss}
T {estimated wire load to pump} 1120 1580 0 0 0.2 0.2 {}
C {capa.sym} 1440 1540 0 0 {name=Cwdn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1510 0 0 {name=l171 lab=dn}
C {lab_pin.sym} 1440 1570 0 0 {name=l172 lab=vss}
T {estimated wire load to pump} 1480 1580 0 0 0.2 0.2 {}
C {capa.sym} 1800 1540 0 0 {name=Cwdnb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1510 0 0 {name=l173 lab=dnb}
C {lab_pin.sym} 1800 1570 0 0 {name=l174 lab=vss}
T {estimated wire load to pump} 1840 1580 0 0 0.2 0.2 {}
C {capa.sym} 0 1760 0 0 {name=Cwrb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1730 0 0 {name=l175 lab=rb}
C {lab_pin.sym} 0 1790 0 0 {name=l176 lab=vss}
T {estimated wire load} 40 1800 0 0 0.2 0.2 {}
