v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=en}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPG1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkn}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {drives tail and four reset gates} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPG2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=clkn}
C {lab_pin.sym} 240 0 2 0 {name=l6 lab=en}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {drives tail and four reset gates} 300 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNG1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} 500 0 2 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=gate1}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {series pair of clock NAND} 560 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNG2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=gate1}
C {lab_pin.sym} 760 0 2 0 {name=l14 lab=en}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {series pair of clock NAND} 820 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MTAIL W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1020 0 2 0 {name=l18 lab=clkn}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {tail switch, fast evaluation} 1080 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MINP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1280 0 2 0 {name=l22 lab=inp}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {low Vt PMOS, works to 1.35 V input at 1.71 V} 1340 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MINN W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=x2}
C {lab_pin.sym} -20 200 2 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {low Vt PMOS, works to 1.35 V input at 1.71 V} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPL1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=lat1}
C {lab_pin.sym} 240 200 2 0 {name=l30 lab=lat2}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=x1}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {regenerative pair} 300 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPL2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l33 lab=lat2}
C {lab_pin.sym} 500 200 2 0 {name=l34 lab=lat1}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vdd}
T {regenerative pair} 560 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNL1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=lat1}
C {lab_pin.sym} 760 200 2 0 {name=l38 lab=lat2}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
T {regenerative pair} 820 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNL2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=lat2}
C {lab_pin.sym} 1020 200 2 0 {name=l42 lab=lat1}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
T {regenerative pair} 1080 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=lat1}
C {lab_pin.sym} 1280 200 2 0 {name=l46 lab=clkn}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {reset, small to limit load} 1340 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=lat2}
C {lab_pin.sym} -20 400 2 0 {name=l50 lab=clkn}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {reset, small to limit load} 40 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNX1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=x1}
C {lab_pin.sym} 240 400 2 0 {name=l54 lab=clkn}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=vss}
T {resets input drain, no memory} 300 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNX2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 500 400 2 0 {name=l58 lab=clkn}
C {lab_pin.sym} 540 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=vss}
T {resets input drain, no memory} 560 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l61 lab=set1b}
C {lab_pin.sym} 760 400 2 0 {name=l62 lab=lat1}
C {lab_pin.sym} 800 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=vdd}
T {buffer, keeps core load state independent} 820 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MNS1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=set1b}
C {lab_pin.sym} 1020 400 2 0 {name=l66 lab=lat1}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=vss}
T {buffer, keeps core load state independent} 1080 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l69 lab=set2b}
C {lab_pin.sym} 1280 400 2 0 {name=l70 lab=lat2}
C {lab_pin.sym} 1320 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=vdd}
T {buffer, keeps core load state independent} 1340 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNS2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=set2b}
C {lab_pin.sym} -20 600 2 0 {name=l74 lab=lat2}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {buffer, keeps core load state independent} 40 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPQ1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=q}
C {lab_pin.sym} 240 600 2 0 {name=l78 lab=set2b}
C {lab_pin.sym} 280 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=vdd}
T {set NAND} 300 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MPQ2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=q}
C {lab_pin.sym} 500 600 2 0 {name=l82 lab=qb}
C {lab_pin.sym} 540 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l84 lab=vdd}
T {set NAND} 560 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MNQ1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 lab=q}
C {lab_pin.sym} 760 600 2 0 {name=l86 lab=set2b}
C {lab_pin.sym} 800 630 0 0 {name=l87 lab=nandq}
C {lab_pin.sym} 800 600 0 0 {name=l88 lab=vss}
T {set NAND} 820 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNQ2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l89 lab=nandq}
C {lab_pin.sym} 1020 600 2 0 {name=l90 lab=qb}
C {lab_pin.sym} 1060 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l92 lab=vss}
T {set NAND} 1080 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1280 600 2 0 {name=l94 lab=set1b}
C {lab_pin.sym} 1320 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l96 lab=vdd}
T {reset NAND} 1340 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 800 2 0 {name=l98 lab=q}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {reset NAND} 40 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MPB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 240 800 2 0 {name=l102 lab=en}
C {lab_pin.sym} 280 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=vdd}
T {en low forces qb high} 300 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 500 800 2 0 {name=l106 lab=set1b}
C {lab_pin.sym} 540 830 0 0 {name=l107 lab=nandb1}
C {lab_pin.sym} 540 800 0 0 {name=l108 lab=vss}
T {reset NAND} 560 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l109 lab=nandb1}
C {lab_pin.sym} 760 800 2 0 {name=l110 lab=q}
C {lab_pin.sym} 800 830 0 0 {name=l111 lab=nandb2}
C {lab_pin.sym} 800 800 0 0 {name=l112 lab=vss}
T {reset NAND} 820 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l113 lab=nandb2}
C {lab_pin.sym} 1020 800 2 0 {name=l114 lab=en}
C {lab_pin.sym} 1060 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l116 lab=vss}
T {reset NAND} 1080 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPO W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l117 lab=out}
C {lab_pin.sym} 1280 800 2 0 {name=l118 lab=qb}
C {lab_pin.sym} 1320 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l120 lab=vdd}
T {output buffer, drives logic input} 1340 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=out}
C {lab_pin.sym} -20 1000 2 0 {name=l122 lab=qb}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {output buffer, drives logic input} 40 1035 0 0 0.15 0.15 {}
