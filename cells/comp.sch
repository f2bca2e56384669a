v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 380 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 820 -200 2 0 {name=p2 lab=inn}
C {ipin.sym} -60 -230 0 0 {name=p3 lab=clk}
C {opin.sym} 2320 0 0 0 {name=p4 lab=out}
C {ipin.sym} -60 -100 0 0 {name=p5 lab=en}
C {iopin.sym} -80 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -80 -470 0 0 {name=p7 lab=vss}
T {Clocked comparator} -60 -600 0 0 0.5 0.5 {}
T {Clock gate} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -300 0 0 {name=MPG1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -300 0 0 {name=MPG2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 -160 0 0 {name=MNG1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 -40 0 0 {name=MNG2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -300 80 -330 {lab=vdd}
N 80 -330 80 -350 {lab=vdd}
C {lab_pin.sym} 80 -350 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 240 -300 240 -330 {lab=vdd}
N 240 -330 240 -350 {lab=vdd}
C {lab_pin.sym} 240 -350 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -160 0 1 {name=l3 sig_type=std_logic lab=vss}
N 80 -40 80 -10 {lab=vss}
N 80 -10 80 10 {lab=vss}
C {lab_pin.sym} 80 10 3 0 {name=l4 sig_type=std_logic lab=vss}
N 80 -270 80 -230 {lab=#net1}
N 80 -230 80 -190 {lab=#net1}
N 80 -230 240 -230 {lab=#net1}
N 240 -230 240 -270 {lab=#net1}
N 80 -130 80 -70 {lab=#net2}
N -60 -230 40 -230 {lab=clk}
N 40 -300 40 -230 {lab=clk}
N 40 -230 40 -160 {lab=clk}
N -60 -100 0 -100 {lab=en}
N 40 -40 0 -40 {lab=en}
N 0 -40 0 -100 {lab=en}
N 0 -100 0 -360 {lab=en}
N 0 -360 200 -360 {lab=en}
N 200 -360 200 -300 {lab=en}
T {drives tail and} 120 -420 0 0 0.2 0.2 {}
T {four reset gates} 120 -400 0 0 0.2 0.2 {}
T {series pair} 110 -100 0 0 0.2 0.2 {}
T {of clock NAND} 110 -80 0 0 0.2 0.2 {}
N 240 -230 260 -230 {lab=#net1}
N 260 -230 260 -400 {lab=#net1}
N 260 -400 560 -400 {lab=#net1}
N 260 -230 260 -30 {lab=#net1}
N 260 -30 320 -30 {lab=#net1}
T {Tail and input pair} 480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -340 0 0 {name=MTAIL W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 600 -340 600 -370 {lab=vdd}
N 600 -370 600 -390 {lab=vdd}
C {lab_pin.sym} 600 -390 1 0 {name=l5 sig_type=std_logic lab=vdd}
N 560 -400 560 -340 {lab=#net1}
N 560 -400 940 -400 {lab=#net1}
N 940 -400 940 -90 {lab=#net1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=MINP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -200 0 1 {name=MINN W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -200 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 600 -310 600 -260 {lab=#net3}
N 480 -260 600 -260 {lab=#net3}
N 600 -260 720 -260 {lab=#net3}
N 480 -260 480 -230 {lab=#net3}
N 720 -260 720 -230 {lab=#net3}
N 380 -200 440 -200 {lab=inp}
N 760 -200 820 -200 {lab=inn}
T {tail switch,} 700 -360 0 0 0.2 0.2 {}
T {fast evaluation} 700 -340 0 0 0.2 0.2 {}
T {low Vt PMOS, decides at 0.9 V} 470 -150 0 0 0.2 0.2 {}
T {but not 1.3 V, ss -40 C 1.71 V} 470 -130 0 0 0.2 0.2 {}
T {Regenerative latch} 520 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -40 0 1 {name=MPL1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -40 0 0 {name=MPL2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 1 {name=MNL1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNL2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -40 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 480 100 480 130 {lab=vss}
N 480 130 480 150 {lab=vss}
C {lab_pin.sym} 480 150 3 0 {name=l10 sig_type=std_logic lab=vss}
N 720 100 720 130 {lab=vss}
N 720 130 720 150 {lab=vss}
C {lab_pin.sym} 720 150 3 0 {name=l11 sig_type=std_logic lab=vss}
N 480 -170 480 -120 {lab=#net4}
N 480 -120 480 -70 {lab=#net4}
N 720 -170 720 -120 {lab=#net5}
N 720 -120 720 -70 {lab=#net5}
N 480 -10 480 0 {lab=#net6}
N 480 0 480 70 {lab=#net6}
N 720 -10 720 0 {lab=#net7}
N 720 0 720 60 {lab=#net7}
N 720 60 720 70 {lab=#net7}
N 520 -40 520 60 {lab=#net7}
N 520 60 520 100 {lab=#net7}
N 680 -40 680 0 {lab=#net6}
N 680 0 680 100 {lab=#net6}
N 480 0 680 0 {lab=#net6}
N 720 60 520 60 {lab=#net7}
T {regenerative pair} 550 150 0 0 0.2 0.2 {}
T {Latch reset} 300 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -90 0 0 {name=MNX1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 30 0 0 {name=MNR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -90 0 1 {name=MNX2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 30 0 1 {name=MNR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -90 360 -60 {lab=vss}
N 360 -60 360 -40 {lab=vss}
C {lab_pin.sym} 360 -40 3 0 {name=l12 sig_type=std_logic lab=vss}
N 360 30 360 60 {lab=vss}
N 360 60 360 80 {lab=vss}
C {lab_pin.sym} 360 80 3 0 {name=l13 sig_type=std_logic lab=vss}
N 900 -90 900 -60 {lab=vss}
N 900 -60 900 -40 {lab=vss}
C {lab_pin.sym} 900 -40 3 0 {name=l14 sig_type=std_logic lab=vss}
N 900 30 900 60 {lab=vss}
N 900 60 900 80 {lab=vss}
C {lab_pin.sym} 900 80 3 0 {name=l15 sig_type=std_logic lab=vss}
N 480 -120 360 -120 {lab=#net4}
N 480 0 360 0 {lab=#net6}
N 720 -120 900 -120 {lab=#net5}
N 720 0 900 0 {lab=#net7}
N 320 -90 320 -30 {lab=#net1}
N 320 -30 320 30 {lab=#net1}
N 940 -90 940 30 {lab=#net1}
T {resets input drain,} 190 -40 0 0 0.2 0.2 {}
T {no memory} 190 -20 0 0 0.2 0.2 {}
T {reset, small} 190 80 0 0 0.2 0.2 {}
T {to limit load} 190 100 0 0 0.2 0.2 {}
T {resets input drain,} 970 -40 0 0 0.2 0.2 {}
T {no memory} 970 -20 0 0 0.2 0.2 {}
T {reset, small} 970 80 0 0 0.2 0.2 {}
T {to limit load} 970 100 0 0 0.2 0.2 {}
N 680 100 680 200 {lab=#net6}
N 680 200 1140 200 {lab=#net6}
N 900 0 1140 0 {lab=#net7}
T {Set buffers} 1140 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -60 0 0 {name=MPS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 60 0 0 {name=MNS2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -60 0 0 {name=MPS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MNS1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 -60 1360 -90 {lab=vdd}
N 1360 -90 1360 -110 {lab=vdd}
C {lab_pin.sym} 1360 -110 1 0 {name=l16 sig_type=std_logic lab=vdd}
N 1200 -60 1200 -90 {lab=vdd}
N 1200 -90 1200 -110 {lab=vdd}
C {lab_pin.sym} 1200 -110 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 1360 60 1360 90 {lab=vss}
N 1360 90 1360 110 {lab=vss}
C {lab_pin.sym} 1360 110 3 0 {name=l18 sig_type=std_logic lab=vss}
N 1200 60 1200 90 {lab=vss}
N 1200 90 1200 110 {lab=vss}
C {lab_pin.sym} 1200 110 3 0 {name=l19 sig_type=std_logic lab=vss}
N 1160 -60 1160 0 {lab=#net7}
N 1160 0 1160 60 {lab=#net7}
N 1140 0 1160 0 {lab=#net7}
N 1200 -30 1200 0 {lab=#net8}
N 1200 0 1200 30 {lab=#net8}
N 1320 -60 1320 60 {lab=#net6}
N 1140 200 1320 200 {lab=#net6}
N 1320 200 1320 60 {lab=#net6}
N 1360 -30 1360 0 {lab=#net9}
N 1360 0 1360 30 {lab=#net9}
T {buffer, keeps core load} 1140 140 0 0 0.2 0.2 {}
T {state independent} 1140 160 0 0 0.2 0.2 {}
T {SR latch} 1520 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -200 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -200 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -200 0 0 {name=MPB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -80 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 40 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 160 0 0 {name=MNB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MPQ1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -200 0 0 {name=MPQ2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -80 0 0 {name=MNQ1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 40 0 0 {name=MNQ2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 -200 1560 -230 {lab=vdd}
N 1560 -230 1560 -250 {lab=vdd}
C {lab_pin.sym} 1560 -250 1 0 {name=l20 sig_type=std_logic lab=vdd}
N 1680 -200 1680 -230 {lab=vdd}
N 1680 -230 1680 -250 {lab=vdd}
C {lab_pin.sym} 1680 -250 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 1800 -200 1800 -230 {lab=vdd}
N 1800 -230 1800 -250 {lab=vdd}
C {lab_pin.sym} 1800 -250 1 0 {name=l22 sig_type=std_logic lab=vdd}
N 1920 -200 1920 -230 {lab=vdd}
N 1920 -230 1920 -250 {lab=vdd}
C {lab_pin.sym} 1920 -250 1 0 {name=l23 sig_type=std_logic lab=vdd}
N 2040 -200 2040 -230 {lab=vdd}
N 2040 -230 2040 -250 {lab=vdd}
C {lab_pin.sym} 2040 -250 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 40 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -80 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1560 160 1560 190 {lab=vss}
N 1560 190 1560 210 {lab=vss}
C {lab_pin.sym} 1560 210 3 0 {name=l28 sig_type=std_logic lab=vss}
N 1920 40 1920 70 {lab=vss}
N 1920 70 1920 90 {lab=vss}
C {lab_pin.sym} 1920 90 3 0 {name=l29 sig_type=std_logic lab=vss}
N 1560 -170 1560 -130 {lab=#net10}
N 1560 -130 1560 -110 {lab=#net10}
N 1560 -130 1680 -130 {lab=#net10}
N 1680 -130 1800 -130 {lab=#net10}
N 1680 -170 1680 -130 {lab=#net10}
N 1800 -170 1800 -130 {lab=#net10}
N 1560 -50 1560 10 {lab=#net11}
N 1560 70 1560 130 {lab=#net12}
N 1920 -170 1920 -130 {lab=#net13}
N 1920 -130 1920 -110 {lab=#net13}
N 1920 -130 2040 -130 {lab=#net13}
N 2040 -130 2040 -170 {lab=#net13}
N 1920 -50 1920 10 {lab=#net14}
N 1360 -30 1360 0 {lab=#net9}
N 1360 0 1420 0 {lab=#net9}
N 1420 0 1420 -140 {lab=#net9}
N 1420 -140 1520 -140 {lab=#net9}
N 1520 -200 1520 -140 {lab=#net9}
N 1520 -140 1520 -80 {lab=#net9}
N 1200 -30 1200 0 {lab=#net8}
N 1200 0 1240 0 {lab=#net8}
N 1240 0 1240 -340 {lab=#net8}
N 1240 -340 1860 -340 {lab=#net8}
N 1860 -340 1860 -140 {lab=#net8}
N 1860 -140 1880 -140 {lab=#net8}
N 1880 -200 1880 -140 {lab=#net8}
N 1880 -140 1880 -80 {lab=#net8}
C {lab_pin.sym} 1760 -200 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 160 0 0 {name=l31 sig_type=std_logic lab=en}
N 2040 -130 2080 -130 {lab=#net13}
N 2080 -130 2080 250 {lab=#net13}
N 2080 250 1460 250 {lab=#net13}
N 1460 250 1460 40 {lab=#net13}
N 1460 40 1520 40 {lab=#net13}
N 1460 40 1460 -320 {lab=#net13}
N 1460 -320 1620 -320 {lab=#net13}
N 1620 -320 1620 -200 {lab=#net13}
N 1620 -200 1640 -200 {lab=#net13}
N 1800 -130 1840 -130 {lab=#net10}
N 1840 -130 1840 40 {lab=#net10}
N 1840 40 1880 40 {lab=#net10}
N 1840 -130 1840 -360 {lab=#net10}
N 1840 -360 1980 -360 {lab=#net10}
N 1980 -360 1980 -200 {lab=#net10}
N 1980 -200 2000 -200 {lab=#net10}
N 1980 -360 2180 -360 {lab=#net10}
T {reset NAND} 1590 -30 0 0 0.2 0.2 {}
T {en low forces qb high} 1720 -110 0 0 0.2 0.2 {}
T {set NAND} 1950 -30 0 0 0.2 0.2 {}
T {Output buffer} 2140 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=MPO W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 -60 2220 -90 {lab=vdd}
N 2220 -90 2220 -110 {lab=vdd}
C {lab_pin.sym} 2220 -110 1 0 {name=l32 sig_type=std_logic lab=vdd}
N 2220 60 2220 90 {lab=vss}
N 2220 90 2220 110 {lab=vss}
C {lab_pin.sym} 2220 110 3 0 {name=l33 sig_type=std_logic lab=vss}
N 2180 -360 2180 -60 {lab=#net10}
N 2180 -60 2180 0 {lab=#net10}
N 2180 0 2180 60 {lab=#net10}
N 2220 -30 2220 0 {lab=out}
N 2220 0 2220 30 {lab=out}
N 2220 0 2320 0 {lab=out}
T {output buffer,} 2250 100 0 0 0.2 0.2 {}
T {drives logic input} 2250 120 0 0 0.2 0.2 {}
