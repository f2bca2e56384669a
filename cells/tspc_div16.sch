v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-16} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=clk}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=rst_n}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=fb}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=q4}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=q8}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vss}
T {Reset is asserted at once and released on a clk rising edge by the first flip-flop.} 0 -250 0 0 0.2 0.2 {}
T {Stage 1 clears its first node rather than its evaluate stack, so the release cannot} 0 -230 0 0 0.2 0.2 {}
T {toggle it in the same clk cycle. The first fb edge follows the second clk edge after} 0 -210 0 0 0.2 0.2 {}
T {rst_n rises, delayed by the ripple through four stages.} 0 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPA0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size, light clk load} 230 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 130 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPB0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size, light clk load} 490 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 130 0 0 {name=l5 lab=x0}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 480 70 0 0 {name=l7 lab=a0}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, only discharges first node} 750 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MPC0 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {second node precharge, 0.7 size, light clk load} 1010 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 130 0 0 {name=l13 lab=y0}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1000 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MNB0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size, light clk load} 1270 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=y0}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=x0}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNC0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size, light clk load} 1530 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=b0}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=MPD0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, 0.7 size, light clk load} 1790 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 130 0 0 {name=l25 lab=qs}
C {lab_pin.sym} 1740 100 0 0 {name=l26 lab=y0}
C {lab_pin.sym} 1780 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=MND0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size, light clk load} 2050 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 70 0 0 {name=l29 lab=qs}
C {lab_pin.sym} 2000 100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2040 130 0 0 {name=l31 lab=c0}
C {lab_pin.sym} 2040 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MNE0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size, light clk load} 230 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=c0}
C {lab_pin.sym} 180 360 0 0 {name=l34 lab=y0}
C {lab_pin.sym} 220 390 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l36 lab=vss}
C {capa.sym} 460 360 0 0 {name=CWQ0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 490 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 330 0 0 {name=l37 lab=qs}
C {lab_pin.sym} 460 390 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MPI W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 750 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 390 0 0 {name=l39 lab=qsb}
C {lab_pin.sym} 700 360 0 0 {name=l40 lab=qs}
C {lab_pin.sym} 740 330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 740 360 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 360 0 0 {name=MNI W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1010 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 330 0 0 {name=l43 lab=qsb}
C {lab_pin.sym} 960 360 0 0 {name=l44 lab=qs}
C {lab_pin.sym} 1000 390 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1000 360 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 360 0 0 {name=MPN1 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {asynchronous assert} 1270 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 390 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 1220 360 0 0 {name=l48 lab=rst_n}
C {lab_pin.sym} 1260 330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1260 360 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 0 {name=MPN2 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {synchronous release} 1530 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 390 0 0 {name=l51 lab=rst}
C {lab_pin.sym} 1480 360 0 0 {name=l52 lab=qsb}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 360 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=MNN1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND stack} 1790 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 330 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 1740 360 0 0 {name=l56 lab=rst_n}
C {lab_pin.sym} 1780 390 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 1780 360 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 360 0 0 {name=MNN2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND stack} 2050 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 330 0 0 {name=l59 lab=sn}
C {lab_pin.sym} 2000 360 0 0 {name=l60 lab=qsb}
C {lab_pin.sym} 2040 390 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2040 360 0 0 {name=l62 lab=vss}
C {capa.sym} 200 620 0 0 {name=CWR m=1 value=4f footprint=1206 device="ceramic capacitor"}
T {estimated wire load, six gates} 230 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 590 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 200 650 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 620 0 0 {name=MPA1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {three in series, wide for 2.4 GHz} 490 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 650 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 440 620 0 0 {name=l66 lab=d2}
C {lab_pin.sym} 480 590 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 480 620 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MPR1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {blocks precharge in reset, series} 750 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 650 0 0 {name=l69 lab=r1}
C {lab_pin.sym} 700 620 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 740 590 0 0 {name=l71 lab=a1}
C {lab_pin.sym} 740 620 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 620 0 0 {name=MPB1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {three in series, wide for 2.4 GHz} 1010 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 650 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 960 620 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1000 590 0 0 {name=l75 lab=r1}
C {lab_pin.sym} 1000 620 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 620 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears first node in reset} 1270 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 590 0 0 {name=l77 lab=x1}
C {lab_pin.sym} 1220 620 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 1260 650 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1260 620 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, only discharges first node} 1530 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 590 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 1480 620 0 0 {name=l82 lab=d2}
C {lab_pin.sym} 1520 650 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1520 620 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 620 0 0 {name=MPC1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {second node precharge, full size for 2.4 GHz at ss} 1790 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 650 0 0 {name=l85 lab=y1}
C {lab_pin.sym} 1740 620 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1780 590 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 620 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 620 0 0 {name=MNB1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, full size for 2.4 GHz at ss} 2050 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 590 0 0 {name=l89 lab=y1}
C {lab_pin.sym} 2000 620 0 0 {name=l90 lab=x1}
C {lab_pin.sym} 2040 650 0 0 {name=l91 lab=b1}
C {lab_pin.sym} 2040 620 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MNC1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, full size for 2.4 GHz at ss} 230 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 850 0 0 {name=l93 lab=b1}
C {lab_pin.sym} 180 880 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 220 910 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 880 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=MPD1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, full size for 2.4 GHz at ss} 490 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 910 0 0 {name=l97 lab=d2}
C {lab_pin.sym} 440 880 0 0 {name=l98 lab=y1}
C {lab_pin.sym} 480 850 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 480 880 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MND1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, full size for 2.4 GHz at ss} 750 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 850 0 0 {name=l101 lab=d2}
C {lab_pin.sym} 700 880 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 740 910 0 0 {name=l103 lab=c1}
C {lab_pin.sym} 740 880 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 880 0 0 {name=MNE1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, full size for 2.4 GHz at ss} 1010 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 850 0 0 {name=l105 lab=c1}
C {lab_pin.sym} 960 880 0 0 {name=l106 lab=y1}
C {lab_pin.sym} 1000 910 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1000 880 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 880 0 0 {name=MNQ1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds output low in reset} 1270 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 850 0 0 {name=l109 lab=d2}
C {lab_pin.sym} 1220 880 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 1260 910 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1260 880 0 0 {name=l112 lab=vss}
C {capa.sym} 1500 880 0 0 {name=CWQ1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1530 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 850 0 0 {name=l113 lab=d2}
C {lab_pin.sym} 1500 910 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 880 0 0 {name=MPA2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size keeps the ripple short} 1790 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 910 0 0 {name=l115 lab=a2}
C {lab_pin.sym} 1740 880 0 0 {name=l116 lab=d4}
C {lab_pin.sym} 1780 850 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1780 880 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 880 0 0 {name=MPB2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size keeps the ripple short} 2050 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 910 0 0 {name=l119 lab=x2}
C {lab_pin.sym} 2000 880 0 0 {name=l120 lab=d2}
C {lab_pin.sym} 2040 850 0 0 {name=l121 lab=a2}
C {lab_pin.sym} 2040 880 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, only discharges first node} 230 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1110 0 0 {name=l123 lab=x2}
C {lab_pin.sym} 180 1140 0 0 {name=l124 lab=d4}
C {lab_pin.sym} 220 1170 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 220 1140 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1140 0 0 {name=MPC2 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {second node precharge, 0.7 size keeps the ripple short} 490 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1170 0 0 {name=l127 lab=y2}
C {lab_pin.sym} 440 1140 0 0 {name=l128 lab=d2}
C {lab_pin.sym} 480 1110 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 480 1140 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1140 0 0 {name=MNB2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size keeps the ripple short} 750 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1110 0 0 {name=l131 lab=y2}
C {lab_pin.sym} 700 1140 0 0 {name=l132 lab=x2}
C {lab_pin.sym} 740 1170 0 0 {name=l133 lab=b2}
C {lab_pin.sym} 740 1140 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1140 0 0 {name=MNC2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size keeps the ripple short} 1010 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1110 0 0 {name=l135 lab=b2}
C {lab_pin.sym} 960 1140 0 0 {name=l136 lab=d2}
C {lab_pin.sym} 1000 1170 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1000 1140 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1140 0 0 {name=MPD2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, 0.7 size keeps the ripple short} 1270 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1170 0 0 {name=l139 lab=d4}
C {lab_pin.sym} 1220 1140 0 0 {name=l140 lab=y2}
C {lab_pin.sym} 1260 1110 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1260 1140 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1140 0 0 {name=MND2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size keeps the ripple short} 1530 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1110 0 0 {name=l143 lab=d4}
C {lab_pin.sym} 1480 1140 0 0 {name=l144 lab=d2}
C {lab_pin.sym} 1520 1170 0 0 {name=l145 lab=c2}
C {lab_pin.sym} 1520 1140 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1140 0 0 {name=MNE2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size keeps the ripple short} 1790 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1110 0 0 {name=l147 lab=c2}
C {lab_pin.sym} 1740 1140 0 0 {name=l148 lab=y2}
C {lab_pin.sym} 1780 1170 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1780 1140 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1140 0 0 {name=MNQ2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds output low in reset} 2050 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1110 0 0 {name=l151 lab=d4}
C {lab_pin.sym} 2000 1140 0 0 {name=l152 lab=rst}
C {lab_pin.sym} 2040 1170 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2040 1140 0 0 {name=l154 lab=vss}
C {capa.sym} 200 1400 0 0 {name=CWQ2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 230 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 1370 0 0 {name=l155 lab=d4}
C {lab_pin.sym} 200 1430 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=MPA3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size keeps the ripple short} 490 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1430 0 0 {name=l157 lab=a3}
C {lab_pin.sym} 440 1400 0 0 {name=l158 lab=d8}
C {lab_pin.sym} 480 1370 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MPB3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size keeps the ripple short} 750 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1430 0 0 {name=l161 lab=x3}
C {lab_pin.sym} 700 1400 0 0 {name=l162 lab=d4}
C {lab_pin.sym} 740 1370 0 0 {name=l163 lab=a3}
C {lab_pin.sym} 740 1400 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, only discharges first node} 1010 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1370 0 0 {name=l165 lab=x3}
C {lab_pin.sym} 960 1400 0 0 {name=l166 lab=d8}
C {lab_pin.sym} 1000 1430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1000 1400 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MPC3 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {second node precharge, 0.7 size keeps the ripple short} 1270 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1430 0 0 {name=l169 lab=y3}
C {lab_pin.sym} 1220 1400 0 0 {name=l170 lab=d4}
C {lab_pin.sym} 1260 1370 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1260 1400 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNB3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size keeps the ripple short} 1530 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1370 0 0 {name=l173 lab=y3}
C {lab_pin.sym} 1480 1400 0 0 {name=l174 lab=x3}
C {lab_pin.sym} 1520 1430 0 0 {name=l175 lab=b3}
C {lab_pin.sym} 1520 1400 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MNC3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size keeps the ripple short} 1790 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1370 0 0 {name=l177 lab=b3}
C {lab_pin.sym} 1740 1400 0 0 {name=l178 lab=d4}
C {lab_pin.sym} 1780 1430 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1400 0 0 {name=MPD3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, 0.7 size keeps the ripple short} 2050 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1430 0 0 {name=l181 lab=d8}
C {lab_pin.sym} 2000 1400 0 0 {name=l182 lab=y3}
C {lab_pin.sym} 2040 1370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2040 1400 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MND3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size keeps the ripple short} 230 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1630 0 0 {name=l185 lab=d8}
C {lab_pin.sym} 180 1660 0 0 {name=l186 lab=d4}
C {lab_pin.sym} 220 1690 0 0 {name=l187 lab=c3}
C {lab_pin.sym} 220 1660 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1660 0 0 {name=MNE3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size keeps the ripple short} 490 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1630 0 0 {name=l189 lab=c3}
C {lab_pin.sym} 440 1660 0 0 {name=l190 lab=y3}
C {lab_pin.sym} 480 1690 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 480 1660 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1660 0 0 {name=MNQ3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds output low in reset} 750 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1630 0 0 {name=l193 lab=d8}
C {lab_pin.sym} 700 1660 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 740 1690 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 740 1660 0 0 {name=l196 lab=vss}
C {capa.sym} 980 1660 0 0 {name=CWQ3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1010 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1630 0 0 {name=l197 lab=d8}
C {lab_pin.sym} 980 1690 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1660 0 0 {name=MPA4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size keeps the ripple short} 1270 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1690 0 0 {name=l199 lab=a4}
C {lab_pin.sym} 1220 1660 0 0 {name=l200 lab=d16}
C {lab_pin.sym} 1260 1630 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1260 1660 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1660 0 0 {name=MPB4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge stack, 0.7 size keeps the ripple short} 1530 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1690 0 0 {name=l203 lab=x4}
C {lab_pin.sym} 1480 1660 0 0 {name=l204 lab=d8}
C {lab_pin.sym} 1520 1630 0 0 {name=l205 lab=a4}
C {lab_pin.sym} 1520 1660 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1660 0 0 {name=MNA4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, only discharges first node} 1790 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1630 0 0 {name=l207 lab=x4}
C {lab_pin.sym} 1740 1660 0 0 {name=l208 lab=d16}
C {lab_pin.sym} 1780 1690 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1780 1660 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1660 0 0 {name=MPC4 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {second node precharge, 0.7 size keeps the ripple short} 2050 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1690 0 0 {name=l211 lab=y4}
C {lab_pin.sym} 2000 1660 0 0 {name=l212 lab=d8}
C {lab_pin.sym} 2040 1630 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2040 1660 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MNB4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size keeps the ripple short} 230 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1890 0 0 {name=l215 lab=y4}
C {lab_pin.sym} 180 1920 0 0 {name=l216 lab=x4}
C {lab_pin.sym} 220 1950 0 0 {name=l217 lab=b4}
C {lab_pin.sym} 220 1920 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1920 0 0 {name=MNC4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate stack, 0.7 size keeps the ripple short} 490 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1890 0 0 {name=l219 lab=b4}
C {lab_pin.sym} 440 1920 0 0 {name=l220 lab=d8}
C {lab_pin.sym} 480 1950 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 480 1920 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MPD4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, 0.7 size keeps the ripple short} 750 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1950 0 0 {name=l223 lab=d16}
C {lab_pin.sym} 700 1920 0 0 {name=l224 lab=y4}
C {lab_pin.sym} 740 1890 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 740 1920 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1920 0 0 {name=MND4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size keeps the ripple short} 1010 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1890 0 0 {name=l227 lab=d16}
C {lab_pin.sym} 960 1920 0 0 {name=l228 lab=d8}
C {lab_pin.sym} 1000 1950 0 0 {name=l229 lab=c4}
C {lab_pin.sym} 1000 1920 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1920 0 0 {name=MNE4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down stack, 0.7 size keeps the ripple short} 1270 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1890 0 0 {name=l231 lab=c4}
C {lab_pin.sym} 1220 1920 0 0 {name=l232 lab=y4}
C {lab_pin.sym} 1260 1950 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1260 1920 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1920 0 0 {name=MNQ4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds output low in reset} 1530 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1890 0 0 {name=l235 lab=d16}
C {lab_pin.sym} 1480 1920 0 0 {name=l236 lab=rst}
C {lab_pin.sym} 1520 1950 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1520 1920 0 0 {name=l238 lab=vss}
C {capa.sym} 1760 1920 0 0 {name=CWQ4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1790 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 1890 0 0 {name=l239 lab=d16}
C {lab_pin.sym} 1760 1950 0 0 {name=l240 lab=vss}
C {sky130_stdcells/buf_2.sym} 2020 1920 0 0 {name=XB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit buffer for 10 fF} 2050 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1980 1920 0 0 {name=l241 lab=d4}
C {lab_pin.sym} 2060 1920 0 0 {name=l242 lab=q4}
C {sky130_stdcells/buf_2.sym} 200 2180 0 0 {name=XB8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit buffer for 10 fF} 230 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 2180 0 0 {name=l243 lab=d8}
C {lab_pin.sym} 240 2180 0 0 {name=l244 lab=q8}
C {sky130_stdcells/buf_2.sym} 460 2180 0 0 {name=XB16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit buffer for 10 fF} 490 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2180 0 0 {name=l245 lab=d16}
C {lab_pin.sym} 500 2180 0 0 {name=l246 lab=fb}
