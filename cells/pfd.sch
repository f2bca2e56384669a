v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 -500 0 0 {name=p1 lab=ref}
C {ipin.sym} -60 700 0 0 {name=p2 lab=fb}
C {ipin.sym} 1860 260 0 0 {name=p3 lab=rst_n}
C {opin.sym} 1660 -240 0 0 {name=p4 lab=up}
C {opin.sym} 1660 -520 0 0 {name=p5 lab=upb}
C {opin.sym} 1660 960 0 0 {name=p6 lab=dn}
C {opin.sym} 1660 680 0 0 {name=p7 lab=dnb}
C {iopin.sym} -140 -1000 0 0 {name=p8 lab=vdd}
C {iopin.sym} -140 -970 0 0 {name=p9 lab=vss}
T {Phase-frequency detector} -140 -1160 0 0 0.5 0.5 {}
T {Each input edge reaches its pump switch through one complex gate and two driver stages, so the} -140 -1100 0 0 0.2 0.2 {}
T {spread of up against dn stays small. The latches keep the pulse after the input falls and stop a} -140 -1080 0 0 0.2 0.2 {}
T {second edge from firing before the input has been low again.} -140 -1060 0 0 0.2 0.2 {}
T {Up pulse} -140 -900 0 0 0.4 0.4 {}
T {Arm latch} 40 -640 0 0 0.3 0.3 {}
T {Edge gate} 420 -860 0 0 0.3 0.3 {}
T {Hold latch} 980 -560 0 0 0.3 0.3 {}
T {Switch drivers} 1280 -860 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 140 -480 0 0 {name=xarmup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 140 -320 0 0 {name=xarmup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -60 -500 0 -500 {lab=ref}
N 0 -500 80 -500 {lab=ref}
N 200 -320 220 -320 {lab=#net1}
N 220 -320 220 -420 {lab=#net1}
N 220 -420 20 -420 {lab=#net1}
N 20 -420 20 -460 {lab=#net1}
N 20 -460 80 -460 {lab=#net1}
N 200 -480 240 -480 {lab=#net2}
N 240 -480 240 -400 {lab=#net2}
N 240 -400 40 -400 {lab=#net2}
N 40 -400 40 -300 {lab=#net2}
N 40 -300 80 -300 {lab=#net2}
N -20 -40 -20 -340 {lab=rb}
N -20 -340 80 -340 {lab=rb}
T {re-arms while} 100 -560 0 0 0.2 0.2 {}
T {ref is low} 100 -540 0 0 0.2 0.2 {}
T {set by reset,} 100 -270 0 0 0.2 0.2 {}
T {off the edge path} 100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Mupclkp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=Mupreadyp W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -480 0 1 {name=Mupholdp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 1 {name=Muprstp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=Mupclk W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -340 0 1 {name=Muphold W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=Mupready W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -120 0 0 {name=Muprst W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -600 420 -630 {lab=vdd}
N 420 -630 420 -650 {lab=vdd}
C {lab_pin.sym} 420 -650 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 640 -600 640 -630 {lab=vdd}
N 640 -630 640 -650 {lab=vdd}
C {lab_pin.sym} 640 -650 1 0 {name=l2 sig_type=std_logic lab=vdd}
N 860 -600 860 -630 {lab=vdd}
N 860 -630 860 -650 {lab=vdd}
C {lab_pin.sym} 860 -650 1 0 {name=l3 sig_type=std_logic lab=vdd}
N 560 -120 560 -90 {lab=vss}
C {lab_pin.sym} 560 -90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -480 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -340 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -340 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
N 420 -570 420 -540 {lab=#net3}
N 420 -540 560 -540 {lab=#net3}
N 640 -570 640 -540 {lab=#net3}
N 640 -540 560 -540 {lab=#net3}
N 560 -540 560 -510 {lab=#net3}
N 560 -450 560 -410 {lab=#net4}
N 420 -370 420 -410 {lab=#net4}
N 420 -410 560 -410 {lab=#net4}
N 560 -410 620 -410 {lab=#net4}
N 620 -370 620 -410 {lab=#net4}
N 620 -410 860 -410 {lab=#net4}
N 860 -570 860 -520 {lab=#net4}
N 860 -520 860 -410 {lab=#net4}
N 420 -310 420 -270 {lab=#net5}
N 420 -210 420 -180 {lab=#net6}
N 420 -180 560 -180 {lab=#net6}
N 620 -310 620 -180 {lab=#net6}
N 620 -180 560 -180 {lab=#net6}
N 560 -180 560 -150 {lab=#net6}
N 0 -500 0 -800 {lab=ref}
N 0 -800 380 -800 {lab=ref}
N 380 -800 380 -600 {lab=ref}
N 380 -600 380 -340 {lab=ref}
N 240 -480 240 -760 {lab=#net2}
N 240 -760 600 -760 {lab=#net2}
N 600 -760 600 -600 {lab=#net2}
N 240 -400 240 -240 {lab=#net2}
N 240 -240 380 -240 {lab=#net2}
N 520 -120 520 -40 {lab=rb}
N 900 -600 900 -720 {lab=rb}
T {ref edge, wide} 300 -300 0 0 0.2 0.2 {}
T {for matching} 300 -280 0 0 0.2 0.2 {}
T {same width as} 300 -200 0 0 0.2 0.2 {}
T {the edge device} 300 -180 0 0 0.2 0.2 {}
T {static hold only} 670 -300 0 0 0.2 0.2 {}
T {same width as} 300 -110 0 0 0.2 0.2 {}
T {the edge device} 300 -90 0 0 0.2 0.2 {}
T {ends the pulse,} 940 -680 0 0 0.2 0.2 {}
T {wide for matching} 940 -660 0 0 0.2 0.2 {}
T {static pull-up only} 600 -470 0 0 0.2 0.2 {}
T {static pull-up,} 280 -690 0 0 0.2 0.2 {}
T {light ref load} 280 -670 0 0 0.2 0.2 {}
T {static pull-up only} 660 -690 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1040 -400 0 0 {name=xholdup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1040 -240 0 0 {name=xholdup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 860 -410 940 -410 {lab=#net4}
N 940 -410 940 -420 {lab=#net4}
N 940 -420 980 -420 {lab=#net4}
N 1100 -400 1140 -400 {lab=qu}
N 1140 -400 1140 -300 {lab=qu}
N 1140 -300 960 -300 {lab=qu}
N 960 -300 960 -260 {lab=qu}
N 960 -260 980 -260 {lab=qu}
N 960 -300 960 -340 {lab=qu}
N 960 -340 700 -340 {lab=qu}
N 700 -340 660 -340 {lab=qu}
N 700 -340 700 -480 {lab=qu}
N 700 -480 600 -480 {lab=qu}
C {lab_pin.sym} 1140 -400 0 1 {name=l9 sig_type=std_logic lab=qu}
N 1100 -240 1120 -240 {lab=#net7}
N 1120 -240 1120 -360 {lab=#net7}
N 1120 -360 950 -360 {lab=#net7}
N 950 -360 950 -380 {lab=#net7}
N 950 -380 980 -380 {lab=#net7}
N 980 -220 940 -220 {lab=rb}
N 940 -220 940 -40 {lab=rb}
T {holds the pulse} 1010 -510 0 0 0.2 0.2 {}
T {after the edge} 1010 -490 0 0 0.2 0.2 {}
T {cleared by reset} 1000 -190 0 0 0.2 0.2 {}
N 860 -520 1220 -520 {lab=#net4}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=Mupfirstp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -440 0 0 {name=Mupfirstn W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -600 0 0 {name=Muptwop W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -440 0 0 {name=Muptwon W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -600 1300 -630 {lab=vdd}
N 1300 -630 1300 -650 {lab=vdd}
C {lab_pin.sym} 1300 -650 1 0 {name=l10 sig_type=std_logic lab=vdd}
N 1460 -600 1460 -630 {lab=vdd}
N 1460 -630 1460 -650 {lab=vdd}
C {lab_pin.sym} 1460 -650 1 0 {name=l11 sig_type=std_logic lab=vdd}
N 1300 -440 1300 -410 {lab=vss}
C {lab_pin.sym} 1300 -410 0 1 {name=l12 sig_type=std_logic lab=vss}
N 1460 -440 1460 -410 {lab=vss}
C {lab_pin.sym} 1460 -410 0 1 {name=l13 sig_type=std_logic lab=vss}
N 1220 -520 1260 -520 {lab=#net4}
N 1260 -600 1260 -520 {lab=#net4}
N 1260 -520 1260 -440 {lab=#net4}
N 1300 -570 1300 -520 {lab=#net8}
N 1300 -520 1300 -470 {lab=#net8}
N 1300 -520 1420 -520 {lab=#net8}
N 1420 -600 1420 -520 {lab=#net8}
N 1420 -520 1420 -440 {lab=#net8}
N 1460 -570 1460 -520 {lab=upb}
N 1460 -520 1460 -470 {lab=upb}
C {capa.sym} 1580 -490 0 0 {name=Cwupb m=1 value=5f}
N 1460 -520 1580 -520 {lab=upb}
N 1580 -520 1660 -520 {lab=upb}
N 1580 -460 1580 -440 {lab=vss}
C {lab_pin.sym} 1580 -440 3 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -300 0 0 {name=Mtgnup W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -180 0 0 {name=Mtgpup W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=Muponep W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -180 0 0 {name=Muponen W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -300 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -180 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1460 -300 1460 -330 {lab=vdd}
C {lab_pin.sym} 1460 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1460 -180 1460 -150 {lab=vss}
C {lab_pin.sym} 1460 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1220 -520 1220 -240 {lab=#net4}
N 1220 -240 1300 -240 {lab=#net4}
N 1300 -270 1300 -240 {lab=#net4}
N 1300 -240 1300 -210 {lab=#net4}
N 1300 -330 1300 -360 {lab=#net9}
N 1300 -360 1360 -360 {lab=#net9}
N 1360 -360 1360 -240 {lab=#net9}
N 1300 -150 1300 -120 {lab=#net9}
N 1300 -120 1360 -120 {lab=#net9}
N 1360 -120 1360 -240 {lab=#net9}
N 1360 -240 1420 -240 {lab=#net9}
N 1420 -300 1420 -240 {lab=#net9}
N 1420 -240 1420 -180 {lab=#net9}
N 1460 -270 1460 -240 {lab=up}
N 1460 -240 1460 -210 {lab=up}
C {capa.sym} 1580 -210 0 0 {name=Cwup m=1 value=5f}
N 1460 -240 1580 -240 {lab=up}
N 1580 -240 1660 -240 {lab=up}
N 1580 -180 1580 -160 {lab=vss}
C {lab_pin.sym} 1580 -160 3 0 {name=l21 sig_type=std_logic lab=vss}
T {first stage,} 1130 -690 0 0 0.2 0.2 {}
T {fanout near 2} 1130 -670 0 0 0.2 0.2 {}
T {drives the 16 um} 1490 -670 0 0 0.2 0.2 {}
T {output switch gate} 1490 -650 0 0 0.2 0.2 {}
T {pass gate matches} 1200 -110 0 0 0.2 0.2 {}
T {the first stage} 1200 -90 0 0 0.2 0.2 {}
T {drives the 16 um} 1490 -110 0 0 0.2 0.2 {}
T {dump switch gate} 1490 -90 0 0 0.2 0.2 {}
T {estimated wire} 1640 -480 0 0 0.2 0.2 {}
T {load to pump} 1640 -460 0 0 0.2 0.2 {}
T {estimated wire} 1640 -200 0 0 0.2 0.2 {}
T {load to pump} 1640 -180 0 0 0.2 0.2 {}
N -20 -40 520 -40 {lab=rb}
N 520 -40 940 -40 {lab=rb}
N 940 -40 2240 -40 {lab=rb}
N 900 -720 2240 -720 {lab=rb}
N 1140 -300 1140 -80 {lab=qu}
N 1140 -80 1740 -80 {lab=qu}
T {Down pulse} -140 300 0 0 0.4 0.4 {}
T {Arm latch} 40 560 0 0 0.3 0.3 {}
T {Edge gate} 420 340 0 0 0.3 0.3 {}
T {Hold latch} 980 640 0 0 0.3 0.3 {}
T {Switch drivers} 1280 340 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 140 720 0 0 {name=xarmdn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 140 880 0 0 {name=xarmdn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -60 700 0 700 {lab=fb}
N 0 700 80 700 {lab=fb}
N 200 880 220 880 {lab=#net10}
N 220 880 220 780 {lab=#net10}
N 220 780 20 780 {lab=#net10}
N 20 780 20 740 {lab=#net10}
N 20 740 80 740 {lab=#net10}
N 200 720 240 720 {lab=#net11}
N 240 720 240 800 {lab=#net11}
N 240 800 40 800 {lab=#net11}
N 40 800 40 900 {lab=#net11}
N 40 900 80 900 {lab=#net11}
N -20 1160 -20 860 {lab=rb}
N -20 860 80 860 {lab=rb}
T {re-arms while} 100 640 0 0 0.2 0.2 {}
T {fb is low} 100 660 0 0 0.2 0.2 {}
T {set by reset,} 100 930 0 0 0.2 0.2 {}
T {off the edge path} 100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mdnclkp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=Mdnreadyp W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 720 0 1 {name=Mdnholdp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 1 {name=Mdnrstp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=Mdnclk W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 860 0 1 {name=Mdnhold W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=Mdnready W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 1080 0 0 {name=Mdnrst W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 600 420 570 {lab=vdd}
N 420 570 420 550 {lab=vdd}
C {lab_pin.sym} 420 550 1 0 {name=l22 sig_type=std_logic lab=vdd}
N 640 600 640 570 {lab=vdd}
N 640 570 640 550 {lab=vdd}
C {lab_pin.sym} 640 550 1 0 {name=l23 sig_type=std_logic lab=vdd}
N 860 600 860 570 {lab=vdd}
N 860 570 860 550 {lab=vdd}
C {lab_pin.sym} 860 550 1 0 {name=l24 sig_type=std_logic lab=vdd}
N 560 1080 560 1110 {lab=vss}
C {lab_pin.sym} 560 1110 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 720 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 860 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 860 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 960 0 1 {name=l29 sig_type=std_logic lab=vss}
N 420 630 420 660 {lab=#net12}
N 420 660 560 660 {lab=#net12}
N 640 630 640 660 {lab=#net12}
N 640 660 560 660 {lab=#net12}
N 560 660 560 690 {lab=#net12}
N 560 750 560 790 {lab=#net13}
N 420 830 420 790 {lab=#net13}
N 420 790 560 790 {lab=#net13}
N 560 790 620 790 {lab=#net13}
N 620 830 620 790 {lab=#net13}
N 620 790 860 790 {lab=#net13}
N 860 630 860 680 {lab=#net13}
N 860 680 860 790 {lab=#net13}
N 420 890 420 930 {lab=#net14}
N 420 990 420 1020 {lab=#net15}
N 420 1020 560 1020 {lab=#net15}
N 620 890 620 1020 {lab=#net15}
N 620 1020 560 1020 {lab=#net15}
N 560 1020 560 1050 {lab=#net15}
N 0 700 0 400 {lab=fb}
N 0 400 380 400 {lab=fb}
N 380 400 380 600 {lab=fb}
N 380 600 380 860 {lab=fb}
N 240 720 240 440 {lab=#net11}
N 240 440 600 440 {lab=#net11}
N 600 440 600 600 {lab=#net11}
N 240 800 240 960 {lab=#net11}
N 240 960 380 960 {lab=#net11}
N 520 1080 520 1160 {lab=rb}
N 900 600 900 480 {lab=rb}
T {fb edge, wide} 300 900 0 0 0.2 0.2 {}
T {for matching} 300 920 0 0 0.2 0.2 {}
T {same width as} 300 1000 0 0 0.2 0.2 {}
T {the edge device} 300 1020 0 0 0.2 0.2 {}
T {static hold only} 670 900 0 0 0.2 0.2 {}
T {same width as} 300 1090 0 0 0.2 0.2 {}
T {the edge device} 300 1110 0 0 0.2 0.2 {}
T {ends the pulse,} 940 520 0 0 0.2 0.2 {}
T {wide for matching} 940 540 0 0 0.2 0.2 {}
T {static pull-up only} 600 730 0 0 0.2 0.2 {}
T {static pull-up,} 280 510 0 0 0.2 0.2 {}
T {light fb load} 280 530 0 0 0.2 0.2 {}
T {static pull-up only} 660 510 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1040 800 0 0 {name=xholddn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1040 960 0 0 {name=xholddn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 860 790 940 790 {lab=#net13}
N 940 790 940 780 {lab=#net13}
N 940 780 980 780 {lab=#net13}
N 1100 800 1140 800 {lab=qd}
N 1140 800 1140 900 {lab=qd}
N 1140 900 960 900 {lab=qd}
N 960 900 960 940 {lab=qd}
N 960 940 980 940 {lab=qd}
N 960 900 960 860 {lab=qd}
N 960 860 700 860 {lab=qd}
N 700 860 660 860 {lab=qd}
N 700 860 700 720 {lab=qd}
N 700 720 600 720 {lab=qd}
C {lab_pin.sym} 1140 800 0 1 {name=l30 sig_type=std_logic lab=qd}
N 1100 960 1120 960 {lab=#net16}
N 1120 960 1120 840 {lab=#net16}
N 1120 840 950 840 {lab=#net16}
N 950 840 950 820 {lab=#net16}
N 950 820 980 820 {lab=#net16}
N 980 980 940 980 {lab=rb}
N 940 980 940 1160 {lab=rb}
T {holds the pulse} 1010 690 0 0 0.2 0.2 {}
T {after the edge} 1010 710 0 0 0.2 0.2 {}
T {cleared by reset} 1000 1010 0 0 0.2 0.2 {}
N 860 680 1220 680 {lab=#net13}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=Mdnfirstp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 760 0 0 {name=Mdnfirstn W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=Mdntwop W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 760 0 0 {name=Mdntwon W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 600 1300 570 {lab=vdd}
N 1300 570 1300 550 {lab=vdd}
C {lab_pin.sym} 1300 550 1 0 {name=l31 sig_type=std_logic lab=vdd}
N 1460 600 1460 570 {lab=vdd}
N 1460 570 1460 550 {lab=vdd}
C {lab_pin.sym} 1460 550 1 0 {name=l32 sig_type=std_logic lab=vdd}
N 1300 760 1300 790 {lab=vss}
C {lab_pin.sym} 1300 790 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1460 760 1460 790 {lab=vss}
C {lab_pin.sym} 1460 790 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1220 680 1260 680 {lab=#net13}
N 1260 600 1260 680 {lab=#net13}
N 1260 680 1260 760 {lab=#net13}
N 1300 630 1300 680 {lab=#net17}
N 1300 680 1300 730 {lab=#net17}
N 1300 680 1420 680 {lab=#net17}
N 1420 600 1420 680 {lab=#net17}
N 1420 680 1420 760 {lab=#net17}
N 1460 630 1460 680 {lab=dnb}
N 1460 680 1460 730 {lab=dnb}
C {capa.sym} 1580 710 0 0 {name=Cwdnb m=1 value=5f}
N 1460 680 1580 680 {lab=dnb}
N 1580 680 1660 680 {lab=dnb}
N 1580 740 1580 760 {lab=vss}
C {lab_pin.sym} 1580 760 3 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=Mtgndn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1020 0 0 {name=Mtgpdn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=Mdnonep W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1020 0 0 {name=Mdnonen W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 900 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1020 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 900 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1020 0 0 {name=l39 sig_type=std_logic lab=vss}
N 1460 900 1460 870 {lab=vdd}
C {lab_pin.sym} 1460 870 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 1460 1020 1460 1050 {lab=vss}
C {lab_pin.sym} 1460 1050 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1220 680 1220 960 {lab=#net13}
N 1220 960 1300 960 {lab=#net13}
N 1300 930 1300 960 {lab=#net13}
N 1300 960 1300 990 {lab=#net13}
N 1300 870 1300 840 {lab=#net18}
N 1300 840 1360 840 {lab=#net18}
N 1360 840 1360 960 {lab=#net18}
N 1300 1050 1300 1080 {lab=#net18}
N 1300 1080 1360 1080 {lab=#net18}
N 1360 1080 1360 960 {lab=#net18}
N 1360 960 1420 960 {lab=#net18}
N 1420 900 1420 960 {lab=#net18}
N 1420 960 1420 1020 {lab=#net18}
N 1460 930 1460 960 {lab=dn}
N 1460 960 1460 990 {lab=dn}
C {capa.sym} 1580 990 0 0 {name=Cwdn m=1 value=5f}
N 1460 960 1580 960 {lab=dn}
N 1580 960 1660 960 {lab=dn}
N 1580 1020 1580 1040 {lab=vss}
C {lab_pin.sym} 1580 1040 3 0 {name=l42 sig_type=std_logic lab=vss}
T {first stage,} 1130 510 0 0 0.2 0.2 {}
T {fanout near 2} 1130 530 0 0 0.2 0.2 {}
T {drives the 6 um} 1490 530 0 0 0.2 0.2 {}
T {dump switch gate} 1490 550 0 0 0.2 0.2 {}
T {pass gate matches} 1200 1090 0 0 0.2 0.2 {}
T {the first stage} 1200 1110 0 0 0.2 0.2 {}
T {drives the 6 um} 1490 1090 0 0 0.2 0.2 {}
T {output switch gate} 1490 1110 0 0 0.2 0.2 {}
T {estimated wire} 1640 720 0 0 0.2 0.2 {}
T {load to pump} 1640 740 0 0 0.2 0.2 {}
T {estimated wire} 1640 1000 0 0 0.2 0.2 {}
T {load to pump} 1640 1020 0 0 0.2 0.2 {}
N -20 1160 520 1160 {lab=rb}
N 520 1160 940 1160 {lab=rb}
N 940 1160 2240 1160 {lab=rb}
N 900 480 2240 480 {lab=rb}
N 1140 900 1140 1120 {lab=qd}
N 1140 1120 1760 1120 {lab=qd}
T {Reset gate} 1780 40 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 1840 160 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 2000 180 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1740 -80 1740 140 {lab=qu}
N 1740 140 1780 140 {lab=qu}
N 1760 1120 1760 180 {lab=qd}
N 1760 180 1780 180 {lab=qd}
N 1900 160 1940 160 {lab=#net19}
N 1860 260 1920 260 {lab=rst_n}
N 1920 260 1920 200 {lab=rst_n}
N 1920 200 1940 200 {lab=rst_n}
C {sky130_fd_pr/pfet_01v8.sym} 2120 120 0 0 {name=Mrbp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 240 0 0 {name=Mrbn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 120 2140 90 {lab=vdd}
C {lab_pin.sym} 2140 90 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 2140 240 2140 270 {lab=vss}
C {lab_pin.sym} 2140 270 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2060 180 2100 180 {lab=#net20}
N 2100 120 2100 180 {lab=#net20}
N 2100 180 2100 240 {lab=#net20}
N 2140 150 2140 180 {lab=rb}
N 2140 180 2140 210 {lab=rb}
N 2140 180 2240 180 {lab=rb}
N 2240 -720 2240 -40 {lab=rb}
N 2240 -40 2240 180 {lab=rb}
N 2240 180 2240 480 {lab=rb}
N 2240 480 2240 1160 {lab=rb}
C {lab_pin.sym} 2240 -720 0 1 {name=l45 sig_type=std_logic lab=rb}
C {capa.sym} 2320 210 0 0 {name=Cwrb m=1 value=2f}
N 2240 180 2320 180 {lab=rb}
N 2320 240 2320 260 {lab=vss}
C {lab_pin.sym} 2320 260 3 0 {name=l46 sig_type=std_logic lab=vss}
T {both pulses on} 1800 220 0 0 0.2 0.2 {}
T {rst_n holds both} 1940 90 0 0 0.2 0.2 {}
T {in reset} 1940 110 0 0 0.2 0.2 {}
T {drives four latches} 2160 280 0 0 0.2 0.2 {}
T {and two gates} 2160 300 0 0 0.2 0.2 {}
T {estimated} 2380 200 0 0 0.2 0.2 {}
T {wire load} 2380 220 0 0 0.2 0.2 {}
