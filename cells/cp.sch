v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 780 -60 0 0 {name=p1 lab=up}
C {ipin.sym} 540 -60 0 0 {name=p2 lab=upb}
C {ipin.sym} 540 80 0 0 {name=p3 lab=dn}
C {ipin.sym} 780 80 0 0 {name=p4 lab=dnb}
C {ipin.sym} -140 20 0 0 {name=p5 lab=ibias}
C {ipin.sym} 1380 10 2 0 {name=p6 lab=preset}
C {ipin.sym} 1680 -120 0 0 {name=p7 lab=vmid}
C {ipin.sym} -460 10 0 0 {name=p8 lab=en}
C {opin.sym} 380 10 2 0 {name=p9 lab=vctrl}
C {iopin.sym} -460 -560 0 0 {name=p10 lab=vdd}
C {iopin.sym} -460 -530 0 0 {name=p11 lab=vss}
T {Charge pump} -460 -640 0 0 0.5 0.5 {}
T {Enable inverter} -400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -60 0 0 {name=Meninvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 80 0 0 {name=Meninvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -320 -60 -320 -90 {lab=vdd}
N -320 -90 -320 -110 {lab=vdd}
C {lab_pin.sym} -320 -110 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -320 80 -320 110 {lab=vss}
N -320 110 -320 130 {lab=vss}
C {lab_pin.sym} -320 130 3 0 {name=l2 sig_type=std_logic lab=vss}
N -320 -30 -320 10 {lab=#net1}
N -320 10 -320 50 {lab=#net1}
N -360 -60 -360 10 {lab=en}
N -360 10 -360 80 {lab=en}
N -460 10 -360 10 {lab=en}
N -320 10 -240 10 {lab=#net1}
N -240 10 -240 220 {lab=#net1}
N -240 220 -220 220 {lab=#net1}
T {Bias input} -200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=Mnbpd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 220 -180 250 {lab=vss}
N -180 250 -180 270 {lab=vss}
C {lab_pin.sym} -180 270 3 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 80 0 0 {name=Mibsw W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -40 80 0 1 {name=l5 sig_type=std_logic lab=vss}
N -140 20 -40 20 {lab=ibias}
N -40 20 -40 50 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=Mibd W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 220 80 250 {lab=vss}
N 80 250 80 270 {lab=vss}
C {lab_pin.sym} 80 270 3 0 {name=l6 sig_type=std_logic lab=vss}
N -180 190 -180 150 {lab=#net2}
N -180 150 -40 150 {lab=#net2}
N -40 110 -40 150 {lab=#net2}
N -40 150 40 150 {lab=#net2}
N 40 150 80 150 {lab=#net2}
N 80 150 80 190 {lab=#net2}
N 40 150 40 220 {lab=#net2}
N 40 220 40 330 {lab=#net2}
T {opens bias input} -20 -20 0 0 0.2 0.2 {}
T {when disabled} -20 0 0 0 0.2 0.2 {}
T {turns mirrors off} -230 310 0 0 0.2 0.2 {}
T {50 uA diode,} 100 270 0 0 0.2 0.2 {}
T {unit of the sink} 100 290 0 0 0.2 0.2 {}
T {Source mirror} 80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=Mpbpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -200 120 -230 {lab=vdd}
N 120 -230 120 -250 {lab=vdd}
C {lab_pin.sym} 120 -250 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l8 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 0 {name=Mpbd W=40 L=0.5 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 240 -200 240 -230 {lab=vdd}
N 240 -230 240 -250 {lab=vdd}
C {lab_pin.sym} 240 -250 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 220 0 0 {name=Mpref W=20 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 240 220 240 250 {lab=vss}
N 240 250 240 270 {lab=vss}
C {lab_pin.sym} 240 270 3 0 {name=l10 sig_type=std_logic lab=vss}
N 120 -170 120 -140 {lab=#net3}
N 120 -140 200 -140 {lab=#net3}
N 200 -200 200 -140 {lab=#net3}
N 200 -140 240 -140 {lab=#net3}
N 240 -170 240 -140 {lab=#net3}
N 240 -140 240 20 {lab=#net3}
N 240 20 240 190 {lab=#net3}
N 200 220 200 330 {lab=#net2}
N 40 330 200 330 {lab=#net2}
C {capa.sym} 160 80 0 0 {name=Cwpb m=1 value=5f}
N 240 20 160 20 {lab=#net3}
N 160 20 160 50 {lab=#net3}
N 160 110 160 130 {lab=vss}
C {lab_pin.sym} 160 130 3 0 {name=l11 sig_type=std_logic lab=vss}
N 200 -200 200 -390 {lab=#net3}
T {turns sources off} 20 -130 0 0 0.2 0.2 {}
T {source diode, two} 260 -120 0 0 0.2 0.2 {}
T {units for speed} 260 -100 0 0 0.2 0.2 {}
T {100 uA into} 260 280 0 0 0.2 0.2 {}
T {source diode} 260 300 0 0 0.2 0.2 {}
T {estimated wire} 100 -50 0 0 0.2 0.2 {}
T {load, long net} 100 -30 0 0 0.2 0.2 {}
T {Pump switches} 620 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=Mtrim W=40 L=2 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 0 {name=Msrc W=40 L=0.5 nf=4 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 -200 1000 -230 {lab=vdd}
N 1000 -230 1000 -250 {lab=vdd}
C {lab_pin.sym} 1000 -250 1 0 {name=l12 sig_type=std_logic lab=vdd}
N 880 -200 880 -230 {lab=vdd}
N 880 -230 880 -250 {lab=vdd}
C {lab_pin.sym} 880 -250 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=Mupout W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -60 0 0 {name=Mupdump W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 80 0 0 {name=Mdnout W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 80 0 0 {name=Mdndump W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 220 0 0 {name=Msink W=20 L=1 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 220 760 250 {lab=vss}
N 760 250 760 270 {lab=vss}
C {lab_pin.sym} 760 270 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 80 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 80 0 1 {name=l18 sig_type=std_logic lab=vss}
N 880 -170 880 -130 {lab=#net4}
N 1000 -170 1000 -130 {lab=#net4}
N 640 -90 640 -130 {lab=#net4}
N 640 -130 880 -130 {lab=#net4}
N 880 -130 1000 -130 {lab=#net4}
N 880 -130 880 -90 {lab=#net4}
N 640 110 640 150 {lab=#net5}
N 640 150 760 150 {lab=#net5}
N 880 110 880 150 {lab=#net5}
N 880 150 760 150 {lab=#net5}
N 760 150 760 190 {lab=#net5}
N 720 220 720 330 {lab=#net2}
N 200 330 720 330 {lab=#net2}
N 540 -60 600 -60 {lab=upb}
N 540 80 600 80 {lab=dn}
N 780 -60 840 -60 {lab=up}
N 780 80 840 80 {lab=dnb}
N 840 -200 840 -390 {lab=#net3}
N 200 -390 840 -390 {lab=#net3}
N 960 -200 960 -360 {lab=#net6}
N 640 -30 640 10 {lab=vctrl}
N 640 10 640 50 {lab=vctrl}
C {capa.sym} 460 40 0 0 {name=Cwvctrl m=1 value=5f}
N 640 10 460 10 {lab=vctrl}
N 460 10 380 10 {lab=vctrl}
N 460 70 460 90 {lab=vss}
C {lab_pin.sym} 460 90 3 0 {name=l19 sig_type=std_logic lab=vss}
N 880 -30 880 10 {lab=#net7}
N 880 10 880 50 {lab=#net7}
N 880 10 1040 10 {lab=#net7}
T {450 uA source,} 900 -300 0 0 0.2 0.2 {}
T {9 units} 900 -280 0 0 0.2 0.2 {}
T {integral trim, long for low} 1060 -300 0 0 0.2 0.2 {}
T {gain, two units for range} 1060 -280 0 0 0.2 0.2 {}
T {wide, source keeps} 660 -20 0 0 0.2 0.2 {}
T {headroom at vctrl 1.40 V} 660 0 0 0 0.2 0.2 {}
T {matches output switch} 900 -20 0 0 0.2 0.2 {}
T {low drop at vctrl 0.35 V} 660 120 0 0 0.2 0.2 {}
T {matches output switch} 900 120 0 0 0.2 0.2 {}
T {500 uA sink, 10 units, for} 780 270 0 0 0.2 0.2 {}
T {the linear detector's gain} 780 290 0 0 0.2 0.2 {}
T {estimated wire} 340 40 0 0 0.2 0.2 {}
T {load to filter} 340 60 0 0 0.2 0.2 {}
T {Preset drive} 1060 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -60 0 1 {name=Mprep W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 80 0 1 {name=Mpren W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 80 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1140 -30 1140 10 {lab=vctrl}
N 1140 10 1140 50 {lab=vctrl}
C {lab_pin.sym} 1140 10 0 0 {name=l22 sig_type=std_logic lab=vctrl}
N 1040 10 1040 -120 {lab=#net7}
N 1040 -120 1140 -120 {lab=#net7}
N 1140 -120 1140 -90 {lab=#net7}
N 1040 10 1040 170 {lab=#net7}
N 1040 170 1140 170 {lab=#net7}
N 1140 170 1140 110 {lab=#net7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 220 0 0 {name=Cdump model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
N 1040 170 1040 190 {lab=#net7}
N 1040 250 1040 270 {lab=vss}
C {lab_pin.sym} 1040 270 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 80 0 1 {name=l24 sig_type=std_logic lab=preset}
T {dump drives vctrl} 1190 -130 0 0 0.2 0.2 {}
T {in preset} 1190 -110 0 0 0.2 0.2 {}
T {dominant pole of} 1060 270 0 0 0.2 0.2 {}
T {replica loop} 1060 290 0 0 0.2 0.2 {}
T {Preset inverter} 1260 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -60 0 1 {name=Mprinvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 1 {name=Mprinvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -60 1300 -90 {lab=vdd}
N 1300 -90 1300 -110 {lab=vdd}
C {lab_pin.sym} 1300 -110 1 0 {name=l25 sig_type=std_logic lab=vdd}
N 1300 80 1300 110 {lab=vss}
C {lab_pin.sym} 1300 110 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1300 -30 1300 10 {lab=#net8}
N 1300 10 1300 50 {lab=#net8}
N 1340 -60 1340 10 {lab=preset}
N 1340 10 1340 80 {lab=preset}
N 1340 10 1380 10 {lab=preset}
N 1300 10 1220 10 {lab=#net8}
N 1220 10 1220 -60 {lab=#net8}
N 1220 -60 1180 -60 {lab=#net8}
N 1220 -60 1220 -160 {lab=#net8}
N 1220 -160 1460 -160 {lab=#net8}
T {Sense select} 1520 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -60 0 0 {name=Msenp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 80 0 0 {name=Msenn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -60 0 1 {name=Mmidp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 80 0 1 {name=Mmidn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -60 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -60 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 80 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1560 -90 1560 -110 {lab=vctrl}
C {lab_pin.sym} 1560 -110 1 0 {name=l31 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1560 110 0 0 {name=l32 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1520 -60 0 0 {name=l33 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1760 80 0 1 {name=l34 sig_type=std_logic lab=preset}
N 1460 -160 1460 80 {lab=#net8}
N 1460 80 1520 80 {lab=#net8}
N 1460 -160 1780 -160 {lab=#net8}
N 1780 -160 1780 -60 {lab=#net8}
N 1780 -60 1760 -60 {lab=#net8}
N 1680 -120 1720 -120 {lab=vmid}
N 1720 -120 1720 -90 {lab=vmid}
C {lab_pin.sym} 1720 110 0 1 {name=l35 sig_type=std_logic lab=vmid}
N 1560 -30 1560 10 {lab=#net9}
N 1560 10 1560 50 {lab=#net9}
N 1720 -30 1720 10 {lab=#net9}
N 1720 10 1720 50 {lab=#net9}
N 1560 10 1720 10 {lab=#net9}
N 1720 10 1800 10 {lab=#net9}
T {sense vctrl} 1580 140 0 0 0.2 0.2 {}
T {in operation} 1580 160 0 0 0.2 0.2 {}
T {sense vmid} 1650 -200 0 0 0.2 0.2 {}
T {in preset} 1650 -180 0 0 0.2 0.2 {}
T {Replica amplifier, NMOS pair} 1860 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=Mloada W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -200 0 1 {name=Mloadb W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 80 0 0 {name=Mina W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 80 0 1 {name=Minb W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=Mtailn W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 -200 1920 -230 {lab=vdd}
N 1920 -230 1920 -250 {lab=vdd}
C {lab_pin.sym} 1920 -250 1 0 {name=l36 sig_type=std_logic lab=vdd}
N 2120 -200 2120 -230 {lab=vdd}
N 2120 -230 2120 -250 {lab=vdd}
C {lab_pin.sym} 2120 -250 1 0 {name=l37 sig_type=std_logic lab=vdd}
N 2020 220 2020 250 {lab=vss}
N 2020 250 2020 270 {lab=vss}
C {lab_pin.sym} 2020 270 3 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 80 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 80 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1880 -200 1880 -140 {lab=#net10}
N 1880 -140 1920 -140 {lab=#net10}
N 1920 -170 1920 -140 {lab=#net10}
N 1920 -140 1920 50 {lab=#net10}
N 2160 -200 2160 -140 {lab=#net11}
N 2160 -140 2120 -140 {lab=#net11}
N 2120 -170 2120 -140 {lab=#net11}
N 2120 -140 2120 50 {lab=#net11}
N 1920 110 1920 150 {lab=#net12}
N 1920 150 2020 150 {lab=#net12}
N 2120 110 2120 150 {lab=#net12}
N 2120 150 2020 150 {lab=#net12}
N 2020 150 2020 190 {lab=#net12}
N 1980 220 1980 330 {lab=#net2}
N 720 330 1980 330 {lab=#net2}
T {lvt keeps pair drains} 1940 -130 0 0 0.2 0.2 {}
T {above 1.1 V} 1940 -110 0 0 0.2 0.2 {}
T {input pair, vctrl} 1790 130 0 0 0.2 0.2 {}
T {above 0.65 V} 1790 150 0 0 0.2 0.2 {}
T {20 uA tail} 2040 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -200 0 0 {name=Mfoldn W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2280 -200 2280 -230 {lab=vdd}
N 2280 -230 2280 -250 {lab=vdd}
C {lab_pin.sym} 2280 -250 1 0 {name=l41 sig_type=std_logic lab=vdd}
N 2160 -200 2240 -200 {lab=#net11}
T {folds to the} 2290 -120 0 0 0.2 0.2 {}
T {sinking mirror} 2290 -100 0 0 0.2 0.2 {}
T {PMOS pair tail bias} 2340 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -200 0 0 {name=Mptpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -200 0 1 {name=Mptd W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 220 0 1 {name=Mptref W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2400 -200 2400 -230 {lab=vdd}
N 2400 -230 2400 -250 {lab=vdd}
C {lab_pin.sym} 2400 -250 1 0 {name=l42 sig_type=std_logic lab=vdd}
N 2560 -200 2560 -230 {lab=vdd}
N 2560 -230 2560 -250 {lab=vdd}
C {lab_pin.sym} 2560 -250 1 0 {name=l43 sig_type=std_logic lab=vdd}
N 2560 220 2560 250 {lab=vss}
N 2560 250 2560 270 {lab=vss}
C {lab_pin.sym} 2560 270 3 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -200 0 0 {name=l45 sig_type=std_logic lab=en}
N 2400 -170 2400 -140 {lab=#net13}
N 2400 -140 2560 -140 {lab=#net13}
N 2560 -170 2560 -140 {lab=#net13}
N 2600 -200 2600 -140 {lab=#net13}
N 2600 -140 2560 -140 {lab=#net13}
N 2560 -140 2560 190 {lab=#net13}
N 2600 220 2600 330 {lab=#net2}
N 1980 330 2600 330 {lab=#net2}
T {turns tail off} 2410 -120 0 0 0.2 0.2 {}
T {tail diode} 2610 -120 0 0 0.2 0.2 {}
T {20 uA into} 2620 270 0 0 0.2 0.2 {}
T {tail diode} 2620 290 0 0 0.2 0.2 {}
T {Replica amplifier, PMOS pair} 2660 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -200 0 0 {name=Mtailp W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -60 0 0 {name=Mipa W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -60 0 1 {name=Mipb W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 220 0 0 {name=Mloadc W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 220 0 1 {name=Mloadd W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2800 -200 2800 -230 {lab=vdd}
N 2800 -230 2800 -250 {lab=vdd}
C {lab_pin.sym} 2800 -250 1 0 {name=l46 sig_type=std_logic lab=vdd}
N 2700 220 2700 250 {lab=vss}
N 2700 250 2700 270 {lab=vss}
C {lab_pin.sym} 2700 270 3 0 {name=l47 sig_type=std_logic lab=vss}
N 2900 220 2900 250 {lab=vss}
N 2900 250 2900 270 {lab=vss}
C {lab_pin.sym} 2900 270 3 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -60 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 -60 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 2600 -200 2760 -200 {lab=#net13}
N 2800 -170 2800 -130 {lab=#net14}
N 2700 -90 2700 -130 {lab=#net14}
N 2700 -130 2800 -130 {lab=#net14}
N 2900 -90 2900 -130 {lab=#net14}
N 2900 -130 2800 -130 {lab=#net14}
N 2700 -30 2700 0 {lab=#net15}
N 2700 0 2700 160 {lab=#net15}
N 2700 160 2700 190 {lab=#net15}
N 2660 220 2660 160 {lab=#net15}
N 2660 160 2700 160 {lab=#net15}
N 2900 -30 2900 160 {lab=#net16}
N 2900 160 2900 190 {lab=#net16}
N 2940 220 2940 160 {lab=#net16}
N 2940 160 2900 160 {lab=#net16}
N 2280 -170 2280 0 {lab=#net15}
N 2280 0 2700 0 {lab=#net15}
T {20 uA tail} 2820 -280 0 0 0.2 0.2 {}
T {lvt pair, vctrl} 2580 -20 0 0 0.2 0.2 {}
T {below 1.0 V} 2580 0 0 0 0.2 0.2 {}
T {mirror diode} 2720 270 0 0 0.2 0.2 {}
T {mirror diode} 2840 270 0 0 0.2 0.2 {}
N 1140 170 1860 170 {lab=#net7}
N 1860 170 1860 80 {lab=#net7}
N 1860 80 1880 80 {lab=#net7}
N 1860 170 2640 170 {lab=#net7}
N 2640 170 2640 -60 {lab=#net7}
N 2640 -60 2660 -60 {lab=#net7}
N 1800 10 1800 -300 {lab=#net9}
N 1800 -300 2180 -300 {lab=#net9}
N 2180 -300 2180 80 {lab=#net9}
N 2180 80 2160 80 {lab=#net9}
N 2180 -300 2960 -300 {lab=#net9}
N 2960 -300 2960 -60 {lab=#net9}
N 2960 -60 2940 -60 {lab=#net9}
T {Output stage} 3040 -460 0 0 0.3 0.3 {}
T {Integral path} 3420 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 220 0 0 {name=Mfoldp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3080 220 3080 250 {lab=vss}
N 3080 250 3080 270 {lab=vss}
C {lab_pin.sym} 3080 270 3 0 {name=l51 sig_type=std_logic lab=vss}
N 2940 220 2940 350 {lab=#net16}
N 2940 350 3040 350 {lab=#net16}
N 3040 350 3040 220 {lab=#net16}
N 3080 190 3080 -330 {lab=#net10}
N 1880 -200 1880 -330 {lab=#net10}
N 1880 -330 3080 -330 {lab=#net10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -200 0 0 {name=Moutn W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 220 0 0 {name=Moutp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -200 0 0 {name=Mintn W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3320 220 0 0 {name=Mintp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3200 -200 3200 -230 {lab=vdd}
N 3200 -230 3200 -250 {lab=vdd}
C {lab_pin.sym} 3200 -250 1 0 {name=l52 sig_type=std_logic lab=vdd}
N 3340 -200 3340 -230 {lab=vdd}
N 3340 -230 3340 -250 {lab=vdd}
C {lab_pin.sym} 3340 -250 1 0 {name=l53 sig_type=std_logic lab=vdd}
N 3200 220 3200 250 {lab=vss}
N 3200 250 3200 270 {lab=vss}
C {lab_pin.sym} 3200 270 3 0 {name=l54 sig_type=std_logic lab=vss}
N 3340 220 3340 250 {lab=vss}
N 3340 250 3340 270 {lab=vss}
C {lab_pin.sym} 3340 270 3 0 {name=l55 sig_type=std_logic lab=vss}
N 3080 -330 3160 -330 {lab=#net10}
N 3160 -330 3160 -200 {lab=#net10}
N 3160 -330 3300 -330 {lab=#net10}
N 3300 -330 3300 -200 {lab=#net10}
N 2660 220 2660 370 {lab=#net15}
N 2660 370 3160 370 {lab=#net15}
N 3160 370 3160 220 {lab=#net15}
N 3160 370 3300 370 {lab=#net15}
N 3300 370 3300 220 {lab=#net15}
N 3200 -170 3200 10 {lab=#net3}
N 3200 10 3200 190 {lab=#net3}
N 3340 -170 3340 10 {lab=#net6}
N 3340 10 3340 190 {lab=#net6}
N 3200 10 3240 10 {lab=#net3}
N 3240 10 3240 -390 {lab=#net3}
N 3240 -390 840 -390 {lab=#net3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 -20 0 0 {name=Cint model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -60 0 0 {name=Mpcpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3600 -60 3600 -90 {lab=vdd}
N 3600 -90 3600 -110 {lab=vdd}
C {lab_pin.sym} 3600 -110 1 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 -60 0 0 {name=l57 sig_type=std_logic lab=en}
N 3460 -50 3460 -70 {lab=vdd}
C {lab_pin.sym} 3460 -70 1 0 {name=l58 sig_type=std_logic lab=vdd}
N 3340 10 3460 10 {lab=#net6}
N 3460 10 3520 10 {lab=#net6}
N 3520 10 3600 10 {lab=#net6}
N 3600 10 3600 -30 {lab=#net6}
N 3520 10 3520 -420 {lab=#net6}
N 3520 -420 960 -420 {lab=#net6}
N 960 -420 960 -360 {lab=#net6}
T {folds to the} 3100 270 0 0 0.2 0.2 {}
T {sourcing mirror} 3100 290 0 0 0.2 0.2 {}
T {sources into pb} 3220 -130 0 0 0.2 0.2 {}
T {sinks from pb} 3220 270 0 0 0.2 0.2 {}
T {copy of} 3360 -130 0 0 0.2 0.2 {}
T {sourcing output} 3360 -110 0 0 0.2 0.2 {}
T {copy of} 3360 270 0 0 0.2 0.2 {}
T {sinking output} 3360 290 0 0 0.2 0.2 {}
T {integral path, zero} 3480 40 0 0 0.2 0.2 {}
T {near 1 MHz, scaled} 3480 60 0 0 0.2 0.2 {}
T {with trim} 3480 80 0 0 0.2 0.2 {}
T {turns trim off} 3620 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 220 0 0 {name=l59 sig_type=std_logic lab=enb}
T {Standby keeper} 300 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=Mkeep W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l60 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 600 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 630 0 1 {name=l62 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 440 600 0 1 {name=l63 sig_type=std_logic lab=vss}
T {holds vctrl at vmid while the pump is off;} 480 560 0 0 0.2 0.2 {}
T {long and narrow, so its load on the} 480 580 0 0 0.2 0.2 {}
T {vmid tap stays small} 480 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 170 0 0 {name=l64 sig_type=std_logic lab=dump}
C {lab_pin.sym} 960 -360 0 0 {name=l65 sig_type=std_logic lab=trim_gate}
