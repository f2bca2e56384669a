v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS buffer} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vss}
T {The enable passes two flip-flops on cp before the gating latch D. A single} 0 -250 0 0 0.2 0.2 {}
T {flip-flop was left half-switched by the short first cycle after wake-up and} 0 -230 0 0 0.2 0.2 {}
T {clipped the next output pulse.} 0 -210 0 0 0.2 0.2 {}
T {The input inverters and their followers are low-Vt because standard devices} 0 -190 0 0 0.2 0.2 {}
T {at ss, 1.71 V, -40 C carry only a few uA at the trip point.} 0 -170 0 0 0.2 0.2 {}
T {With en low the front end is switched off once the latched enable has fallen,} 0 -150 0 0 0.2 0.2 {}
T {or when the timer RT, CT lapses, because a stopped input never clocks en} 0 -130 0 0 0.2 0.2 {}
T {through. From off until about 1 ns after a wake, latches A and C are held clear} 0 -110 0 0 0.2 0.2 {}
T {and RFP, RFN are shorted, so ap and an start at the trip and the first cycles are whole.} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {AC coupling, 128 fF, 10 % loss} 230 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=ap}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=inp}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 100 0 0 {name=RFP L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {self-bias, high to spare the divider} 490 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 70 0 0 {name=l3 lab=ap}
C {lab_pin.sym} 460 130 0 0 {name=l4 lab=bp}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=MP1P W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt, conducts at ss -40 C} 750 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 130 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 700 100 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 740 70 0 0 {name=l8 lab=head}
C {lab_pin.sym} 740 100 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 100 0 0 {name=MN1P W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {low Vt, gain at 2.4 GHz ss -40 C} 1010 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 70 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 1000 130 0 0 {name=l12 lab=foot}
C {lab_pin.sym} 1000 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=MP2P W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {same trip as input stage} 1270 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 130 0 0 {name=l14 lab=cp}
C {lab_pin.sym} 1220 100 0 0 {name=l15 lab=bp}
C {lab_pin.sym} 1260 70 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MN2P W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same trip as input stage} 1530 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 70 0 0 {name=l18 lab=cp}
C {lab_pin.sym} 1480 100 0 0 {name=l19 lab=bp}
C {lab_pin.sym} 1520 130 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l21 lab=vss}
C {capa.sym} 1760 100 0 0 {name=CWP1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire and plate load} 1790 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 70 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1760 130 0 0 {name=l23 lab=vss}
C {capa.sym} 2020 100 0 0 {name=CWP2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 2050 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 0 {name=l24 lab=bp}
C {lab_pin.sym} 2020 130 0 0 {name=l25 lab=vss}
C {capa.sym} 200 360 0 0 {name=CWP3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 230 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 330 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 200 390 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 360 0 0 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {AC coupling, 128 fF, 10 % loss} 490 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 330 0 0 {name=l28 lab=an}
C {lab_pin.sym} 460 390 0 0 {name=l29 lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 360 0 0 {name=RFN L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {self-bias, high to spare the divider} 750 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 330 0 0 {name=l30 lab=an}
C {lab_pin.sym} 720 390 0 0 {name=l31 lab=bn}
C {lab_pin.sym} 700 360 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 360 0 0 {name=MP1N W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt, conducts at ss -40 C} 1010 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 390 0 0 {name=l33 lab=bn}
C {lab_pin.sym} 960 360 0 0 {name=l34 lab=an}
C {lab_pin.sym} 1000 330 0 0 {name=l35 lab=head}
C {lab_pin.sym} 1000 360 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 360 0 0 {name=MN1N W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {low Vt, gain at 2.4 GHz ss -40 C} 1270 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 330 0 0 {name=l37 lab=bn}
C {lab_pin.sym} 1220 360 0 0 {name=l38 lab=an}
C {lab_pin.sym} 1260 390 0 0 {name=l39 lab=foot}
C {lab_pin.sym} 1260 360 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 360 0 0 {name=MP2N W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {same trip as input stage} 1530 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 390 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 1480 360 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 1520 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 360 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 360 0 0 {name=MN2N W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same trip as input stage} 1790 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 330 0 0 {name=l45 lab=cn}
C {lab_pin.sym} 1740 360 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 1780 390 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1780 360 0 0 {name=l48 lab=vss}
C {capa.sym} 2020 360 0 0 {name=CWN1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire and plate load} 2050 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 2020 390 0 0 {name=l50 lab=vss}
C {capa.sym} 200 620 0 0 {name=CWN2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 230 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 590 0 0 {name=l51 lab=bn}
C {lab_pin.sym} 200 650 0 0 {name=l52 lab=vss}
C {capa.sym} 460 620 0 0 {name=CWN3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 490 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 590 0 0 {name=l53 lab=cn}
C {lab_pin.sym} 460 650 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MPXP W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages both paths} 750 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 650 0 0 {name=l55 lab=cn}
C {lab_pin.sym} 700 620 0 0 {name=l56 lab=cp}
C {lab_pin.sym} 740 590 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 740 620 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=MNXP W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages both paths} 1010 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 590 0 0 {name=l59 lab=cn}
C {lab_pin.sym} 960 620 0 0 {name=l60 lab=cp}
C {lab_pin.sym} 1000 650 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1000 620 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 620 0 0 {name=MPXN W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages both paths} 1270 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 650 0 0 {name=l63 lab=cp}
C {lab_pin.sym} 1220 620 0 0 {name=l64 lab=cn}
C {lab_pin.sym} 1260 590 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 620 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MNXN W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages both paths} 1530 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 590 0 0 {name=l67 lab=cp}
C {lab_pin.sym} 1480 620 0 0 {name=l68 lab=cn}
C {lab_pin.sym} 1520 650 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1520 620 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 620 0 0 {name=MPD W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches NAND load on cp} 1790 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 650 0 0 {name=l71 lab=dummy}
C {lab_pin.sym} 1740 620 0 0 {name=l72 lab=cn}
C {lab_pin.sym} 1780 590 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 620 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 620 0 0 {name=MND W=1.7 L=0.15 nf=1 ad=0.493 pd=3.98 as=0.493 ps=3.98 nrd=0.170588 nrs=0.170588 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches NAND load on cp} 2050 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 590 0 0 {name=l75 lab=dummy}
C {lab_pin.sym} 2000 620 0 0 {name=l76 lab=cn}
C {lab_pin.sym} 2040 650 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2040 620 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {AOI: off unless en, or enl while armed} 230 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 910 0 0 {name=l79 lab=ns}
C {lab_pin.sym} 180 880 0 0 {name=l80 lab=en}
C {lab_pin.sym} 220 850 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 220 880 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {AOI, parallel to MPS4} 490 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 910 0 0 {name=l83 lab=off}
C {lab_pin.sym} 440 880 0 0 {name=l84 lab=enl}
C {lab_pin.sym} 480 850 0 0 {name=l85 lab=ns}
C {lab_pin.sym} 480 880 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {AOI, holds off low while en is high} 750 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 850 0 0 {name=l87 lab=off}
C {lab_pin.sym} 700 880 0 0 {name=l88 lab=en}
C {lab_pin.sym} 740 910 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 740 880 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 880 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {AOI, in series with MNS4} 1010 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 850 0 0 {name=l91 lab=off}
C {lab_pin.sym} 960 880 0 0 {name=l92 lab=enl}
C {lab_pin.sym} 1000 910 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 1000 880 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 880 0 0 {name=MPS3 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1270 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 910 0 0 {name=l95 lab=on}
C {lab_pin.sym} 1220 880 0 0 {name=l96 lab=off}
C {lab_pin.sym} 1260 850 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1260 880 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1530 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 850 0 0 {name=l99 lab=on}
C {lab_pin.sym} 1480 880 0 0 {name=l100 lab=off}
C {lab_pin.sym} 1520 910 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1520 880 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 880 0 0 {name=MF W=5.0 L=0.15 nf=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {footer, 35 mV drop at tt} 1790 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 850 0 0 {name=l103 lab=foot}
C {lab_pin.sym} 1740 880 0 0 {name=l104 lab=on}
C {lab_pin.sym} 1780 910 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1780 880 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 880 0 0 {name=MH W=10.0 L=0.15 nf=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {header, 75 mV drop at tt} 2050 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 910 0 0 {name=l107 lab=head}
C {lab_pin.sym} 2000 880 0 0 {name=l108 lab=off}
C {lab_pin.sym} 2040 850 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2040 880 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MPU W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {parks cp low when off} 230 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 0 {name=l111 lab=bp}
C {lab_pin.sym} 180 1140 0 0 {name=l112 lab=on}
C {lab_pin.sym} 220 1110 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 220 1140 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1140 0 0 {name=MNL W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {parks cn high when off} 490 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1110 0 0 {name=l115 lab=bn}
C {lab_pin.sym} 440 1140 0 0 {name=l116 lab=off}
C {lab_pin.sym} 480 1170 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 480 1140 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1140 0 0 {name=MPA1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 750 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1170 0 0 {name=l119 lab=sa1}
C {lab_pin.sym} 700 1140 0 0 {name=l120 lab=en}
C {lab_pin.sym} 740 1110 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 740 1140 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 1140 0 0 {name=MPA2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1010 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1170 0 0 {name=l123 lab=xa}
C {lab_pin.sym} 960 1140 0 0 {name=l124 lab=cn}
C {lab_pin.sym} 1000 1110 0 0 {name=l125 lab=sa1}
C {lab_pin.sym} 1000 1140 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1140 0 0 {name=MNA2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1270 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1110 0 0 {name=l127 lab=xa}
C {lab_pin.sym} 1220 1140 0 0 {name=l128 lab=cp}
C {lab_pin.sym} 1260 1170 0 0 {name=l129 lab=sa2}
C {lab_pin.sym} 1260 1140 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1140 0 0 {name=MNA1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1530 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1110 0 0 {name=l131 lab=sa2}
C {lab_pin.sym} 1480 1140 0 0 {name=l132 lab=en}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1520 1140 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1140 0 0 {name=MPA3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 1790 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1170 0 0 {name=l135 lab=ena}
C {lab_pin.sym} 1740 1140 0 0 {name=l136 lab=xa}
C {lab_pin.sym} 1780 1110 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 1140 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1140 0 0 {name=MNA3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 2050 1180 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1110 0 0 {name=l139 lab=ena}
C {lab_pin.sym} 2000 1140 0 0 {name=l140 lab=xa}
C {lab_pin.sym} 2040 1170 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2040 1140 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPA4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 230 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1430 0 0 {name=l143 lab=sa3}
C {lab_pin.sym} 180 1400 0 0 {name=l144 lab=ena}
C {lab_pin.sym} 220 1370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=MPA5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 490 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1430 0 0 {name=l147 lab=xa}
C {lab_pin.sym} 440 1400 0 0 {name=l148 lab=cp}
C {lab_pin.sym} 480 1370 0 0 {name=l149 lab=sa3}
C {lab_pin.sym} 480 1400 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MNA5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 750 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1370 0 0 {name=l151 lab=xa}
C {lab_pin.sym} 700 1400 0 0 {name=l152 lab=cn}
C {lab_pin.sym} 740 1430 0 0 {name=l153 lab=sa4}
C {lab_pin.sym} 740 1400 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MNA4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1010 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1370 0 0 {name=l155 lab=sa4}
C {lab_pin.sym} 960 1400 0 0 {name=l156 lab=ena}
C {lab_pin.sym} 1000 1430 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1000 1400 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MPB1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1270 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1430 0 0 {name=l159 lab=sb1}
C {lab_pin.sym} 1220 1400 0 0 {name=l160 lab=ena}
C {lab_pin.sym} 1260 1370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1260 1400 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MPB2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1530 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1430 0 0 {name=l163 lab=xb}
C {lab_pin.sym} 1480 1400 0 0 {name=l164 lab=cp}
C {lab_pin.sym} 1520 1370 0 0 {name=l165 lab=sb1}
C {lab_pin.sym} 1520 1400 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MNB2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1790 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1370 0 0 {name=l167 lab=xb}
C {lab_pin.sym} 1740 1400 0 0 {name=l168 lab=cn}
C {lab_pin.sym} 1780 1430 0 0 {name=l169 lab=sb2}
C {lab_pin.sym} 1780 1400 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=MNB1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 2050 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1370 0 0 {name=l171 lab=sb2}
C {lab_pin.sym} 2000 1400 0 0 {name=l172 lab=ena}
C {lab_pin.sym} 2040 1430 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2040 1400 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MPB3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 230 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1690 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 180 1660 0 0 {name=l176 lab=xb}
C {lab_pin.sym} 220 1630 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 220 1660 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1660 0 0 {name=MNB3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 490 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1630 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 440 1660 0 0 {name=l180 lab=xb}
C {lab_pin.sym} 480 1690 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 480 1660 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1660 0 0 {name=MPB4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 750 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1690 0 0 {name=l183 lab=sb3}
C {lab_pin.sym} 700 1660 0 0 {name=l184 lab=enb}
C {lab_pin.sym} 740 1630 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 740 1660 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 1660 0 0 {name=MPB5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1010 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1690 0 0 {name=l187 lab=xb}
C {lab_pin.sym} 960 1660 0 0 {name=l188 lab=cn}
C {lab_pin.sym} 1000 1630 0 0 {name=l189 lab=sb3}
C {lab_pin.sym} 1000 1660 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1660 0 0 {name=MNB5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1270 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1630 0 0 {name=l191 lab=xb}
C {lab_pin.sym} 1220 1660 0 0 {name=l192 lab=cp}
C {lab_pin.sym} 1260 1690 0 0 {name=l193 lab=sb4}
C {lab_pin.sym} 1260 1660 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1660 0 0 {name=MNB4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1530 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1630 0 0 {name=l195 lab=sb4}
C {lab_pin.sym} 1480 1660 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 1520 1690 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1520 1660 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1660 0 0 {name=MPC1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1790 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1690 0 0 {name=l199 lab=sc1}
C {lab_pin.sym} 1740 1660 0 0 {name=l200 lab=enb}
C {lab_pin.sym} 1780 1630 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1780 1660 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1660 0 0 {name=MPC2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 2050 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1690 0 0 {name=l203 lab=xc}
C {lab_pin.sym} 2000 1660 0 0 {name=l204 lab=cn}
C {lab_pin.sym} 2040 1630 0 0 {name=l205 lab=sc1}
C {lab_pin.sym} 2040 1660 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MNC2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 230 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1890 0 0 {name=l207 lab=xc}
C {lab_pin.sym} 180 1920 0 0 {name=l208 lab=cp}
C {lab_pin.sym} 220 1950 0 0 {name=l209 lab=sc2}
C {lab_pin.sym} 220 1920 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1920 0 0 {name=MNC1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 490 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1890 0 0 {name=l211 lab=sc2}
C {lab_pin.sym} 440 1920 0 0 {name=l212 lab=enb}
C {lab_pin.sym} 480 1950 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 480 1920 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MPC3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 750 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1950 0 0 {name=l215 lab=enc}
C {lab_pin.sym} 700 1920 0 0 {name=l216 lab=xc}
C {lab_pin.sym} 740 1890 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 740 1920 0 0 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1920 0 0 {name=MNC3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 1010 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1890 0 0 {name=l219 lab=enc}
C {lab_pin.sym} 960 1920 0 0 {name=l220 lab=xc}
C {lab_pin.sym} 1000 1950 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1000 1920 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1920 0 0 {name=MPC4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1270 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1950 0 0 {name=l223 lab=sc3}
C {lab_pin.sym} 1220 1920 0 0 {name=l224 lab=enc}
C {lab_pin.sym} 1260 1890 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1260 1920 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1920 0 0 {name=MPC5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1530 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1950 0 0 {name=l227 lab=xc}
C {lab_pin.sym} 1480 1920 0 0 {name=l228 lab=cp}
C {lab_pin.sym} 1520 1890 0 0 {name=l229 lab=sc3}
C {lab_pin.sym} 1520 1920 0 0 {name=l230 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1920 0 0 {name=MNC5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1790 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1890 0 0 {name=l231 lab=xc}
C {lab_pin.sym} 1740 1920 0 0 {name=l232 lab=cn}
C {lab_pin.sym} 1780 1950 0 0 {name=l233 lab=sc4}
C {lab_pin.sym} 1780 1920 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1920 0 0 {name=MNC4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 2050 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 1890 0 0 {name=l235 lab=sc4}
C {lab_pin.sym} 2000 1920 0 0 {name=l236 lab=enc}
C {lab_pin.sym} 2040 1950 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2040 1920 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2180 0 0 {name=MPD1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 230 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 2210 0 0 {name=l239 lab=sd1}
C {lab_pin.sym} 180 2180 0 0 {name=l240 lab=enc}
C {lab_pin.sym} 220 2150 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 220 2180 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 2180 0 0 {name=MPD2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 490 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 2210 0 0 {name=l243 lab=xd}
C {lab_pin.sym} 440 2180 0 0 {name=l244 lab=cp}
C {lab_pin.sym} 480 2150 0 0 {name=l245 lab=sd1}
C {lab_pin.sym} 480 2180 0 0 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2180 0 0 {name=MND2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 750 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 2150 0 0 {name=l247 lab=xd}
C {lab_pin.sym} 700 2180 0 0 {name=l248 lab=cn}
C {lab_pin.sym} 740 2210 0 0 {name=l249 lab=sd2}
C {lab_pin.sym} 740 2180 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 2180 0 0 {name=MND1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast enough at ss -40 C} 1010 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 2150 0 0 {name=l251 lab=sd2}
C {lab_pin.sym} 960 2180 0 0 {name=l252 lab=enc}
C {lab_pin.sym} 1000 2210 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1000 2180 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2180 0 0 {name=MPD3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 1270 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 2210 0 0 {name=l255 lab=enl}
C {lab_pin.sym} 1220 2180 0 0 {name=l256 lab=xd}
C {lab_pin.sym} 1260 2150 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1260 2180 0 0 {name=l258 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2180 0 0 {name=MND3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch output, drives two gates} 1530 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2150 0 0 {name=l259 lab=enl}
C {lab_pin.sym} 1480 2180 0 0 {name=l260 lab=xd}
C {lab_pin.sym} 1520 2210 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1520 2180 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2180 0 0 {name=MPD4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 1790 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 2210 0 0 {name=l263 lab=sd3}
C {lab_pin.sym} 1740 2180 0 0 {name=l264 lab=enl}
C {lab_pin.sym} 1780 2150 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1780 2180 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2180 0 0 {name=MPD5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 2050 2220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 2210 0 0 {name=l267 lab=xd}
C {lab_pin.sym} 2000 2180 0 0 {name=l268 lab=cn}
C {lab_pin.sym} 2040 2150 0 0 {name=l269 lab=sd3}
C {lab_pin.sym} 2040 2180 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2440 0 0 {name=MND5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 230 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 2410 0 0 {name=l271 lab=xd}
C {lab_pin.sym} 180 2440 0 0 {name=l272 lab=cp}
C {lab_pin.sym} 220 2470 0 0 {name=l273 lab=sd4}
C {lab_pin.sym} 220 2440 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2440 0 0 {name=MND4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback, long channel} 490 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 2410 0 0 {name=l275 lab=sd4}
C {lab_pin.sym} 440 2440 0 0 {name=l276 lab=enl}
C {lab_pin.sym} 480 2470 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 480 2440 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2440 0 0 {name=MPG1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND, sized for equal edges} 750 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 2470 0 0 {name=l279 lab=g}
C {lab_pin.sym} 700 2440 0 0 {name=l280 lab=cp}
C {lab_pin.sym} 740 2410 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 740 2440 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 2440 0 0 {name=MPG2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND, enable side} 1010 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 2470 0 0 {name=l283 lab=g}
C {lab_pin.sym} 960 2440 0 0 {name=l284 lab=enl}
C {lab_pin.sym} 1000 2410 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1000 2440 0 0 {name=l286 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2440 0 0 {name=MNG1 W=1.7 L=0.15 nf=1 ad=0.493 pd=3.98 as=0.493 ps=3.98 nrd=0.170588 nrs=0.170588 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND stack, sized for equal edges} 1270 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 2410 0 0 {name=l287 lab=g}
C {lab_pin.sym} 1220 2440 0 0 {name=l288 lab=cp}
C {lab_pin.sym} 1260 2470 0 0 {name=l289 lab=sg}
C {lab_pin.sym} 1260 2440 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2440 0 0 {name=MNG2 W=1.7 L=0.15 nf=1 ad=0.493 pd=3.98 as=0.493 ps=3.98 nrd=0.170588 nrs=0.170588 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND stack, sized for equal edges} 1530 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2410 0 0 {name=l291 lab=sg}
C {lab_pin.sym} 1480 2440 0 0 {name=l292 lab=enl}
C {lab_pin.sym} 1520 2470 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1520 2440 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2440 0 0 {name=MPO W=4.0 L=0.15 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 20 fF at 2.4 GHz} 1790 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 2470 0 0 {name=l295 lab=out}
C {lab_pin.sym} 1740 2440 0 0 {name=l296 lab=g}
C {lab_pin.sym} 1780 2410 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1780 2440 0 0 {name=l298 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2440 0 0 {name=MNO W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 20 fF at 2.4 GHz} 2050 2480 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 2410 0 0 {name=l299 lab=out}
C {lab_pin.sym} 2000 2440 0 0 {name=l300 lab=g}
C {lab_pin.sym} 2040 2470 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2040 2440 0 0 {name=l302 lab=vss}
C {capa.sym} 200 2700 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 230 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 2670 0 0 {name=l303 lab=g}
C {lab_pin.sym} 200 2730 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2700 0 0 {name=MPS4 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {AOI, parallel to MPS2} 490 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 2730 0 0 {name=l305 lab=off}
C {lab_pin.sym} 440 2700 0 0 {name=l306 lab=armed}
C {lab_pin.sym} 480 2670 0 0 {name=l307 lab=ns}
C {lab_pin.sym} 480 2700 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2700 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {AOI, in series with MNS2} 750 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 2670 0 0 {name=l309 lab=sn}
C {lab_pin.sym} 700 2700 0 0 {name=l310 lab=armed}
C {lab_pin.sym} 740 2730 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 740 2700 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2700 0 0 {name=MPT1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1010 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 2730 0 0 {name=l313 lab=disable}
C {lab_pin.sym} 960 2700 0 0 {name=l314 lab=en}
C {lab_pin.sym} 1000 2670 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1000 2700 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2700 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1270 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 2670 0 0 {name=l317 lab=disable}
C {lab_pin.sym} 1220 2700 0 0 {name=l318 lab=en}
C {lab_pin.sym} 1260 2730 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1260 2700 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2700 0 0 {name=MPT2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {rearms the timer in 1.1 ns at ss} 1530 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2730 0 0 {name=l321 lab=hold}
C {lab_pin.sym} 1480 2700 0 0 {name=l322 lab=disable}
C {lab_pin.sym} 1520 2670 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1520 2700 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2700 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, RT sets the current} 1790 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 2670 0 0 {name=l325 lab=tail}
C {lab_pin.sym} 1740 2700 0 0 {name=l326 lab=disable}
C {lab_pin.sym} 1780 2730 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1780 2700 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 2700 0 0 {name=RT L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {timer, 4.1 to 6.8 ns over corners with CT} 2050 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2670 0 0 {name=l329 lab=hold}
C {lab_pin.sym} 2020 2730 0 0 {name=l330 lab=tail}
C {lab_pin.sym} 2000 2700 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2960 0 0 {name=CT model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {timer capacitor} 230 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 2930 0 0 {name=l332 lab=hold}
C {lab_pin.sym} 200 2990 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2960 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, slow input} 490 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 2990 0 0 {name=l334 lab=lapsed}
C {lab_pin.sym} 440 2960 0 0 {name=l335 lab=hold}
C {lab_pin.sym} 480 2930 0 0 {name=l336 lab=vdd}
C {lab_pin.sym} 480 2960 0 0 {name=l337 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2960 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, slow input} 750 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 2930 0 0 {name=l338 lab=lapsed}
C {lab_pin.sym} 700 2960 0 0 {name=l339 lab=hold}
C {lab_pin.sym} 740 2990 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 740 2960 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2960 0 0 {name=MPT4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1010 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 2990 0 0 {name=l342 lab=armed}
C {lab_pin.sym} 960 2960 0 0 {name=l343 lab=lapsed}
C {lab_pin.sym} 1000 2930 0 0 {name=l344 lab=vdd}
C {lab_pin.sym} 1000 2960 0 0 {name=l345 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2960 0 0 {name=MNT4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1270 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 2930 0 0 {name=l346 lab=armed}
C {lab_pin.sym} 1220 2960 0 0 {name=l347 lab=lapsed}
C {lab_pin.sym} 1260 2990 0 0 {name=l348 lab=vss}
C {lab_pin.sym} 1260 2960 0 0 {name=l349 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2960 0 0 {name=MPR1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clears latch A while waking, beats its keeper} 1530 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2990 0 0 {name=l350 lab=xa}
C {lab_pin.sym} 1480 2960 0 0 {name=l351 lab=settled}
C {lab_pin.sym} 1520 2930 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} 1520 2960 0 0 {name=l353 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2960 0 0 {name=MPR2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clears latch C while waking, beats its keeper} 1790 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 2990 0 0 {name=l354 lab=xc}
C {lab_pin.sym} 1740 2960 0 0 {name=l355 lab=settled}
C {lab_pin.sym} 1780 2930 0 0 {name=l356 lab=vdd}
C {lab_pin.sym} 1780 2960 0 0 {name=l357 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2960 0 0 {name=MPK1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, waking rises at once} 2050 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 2990 0 0 {name=l358 lab=waking}
C {lab_pin.sym} 2000 2960 0 0 {name=l359 lab=on}
C {lab_pin.sym} 2040 2930 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 2040 2960 0 0 {name=l361 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3220 0 0 {name=MNK1 W=0.42 L=3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {long, waking falls 0.7 to 1.5 ns after on} 230 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 3190 0 0 {name=l362 lab=waking}
C {lab_pin.sym} 180 3220 0 0 {name=l363 lab=on}
C {lab_pin.sym} 220 3250 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 220 3220 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 3220 0 0 {name=MPK2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, slow input} 490 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 3250 0 0 {name=l366 lab=settled}
C {lab_pin.sym} 440 3220 0 0 {name=l367 lab=waking}
C {lab_pin.sym} 480 3190 0 0 {name=l368 lab=vdd}
C {lab_pin.sym} 480 3220 0 0 {name=l369 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 3220 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, slow input} 750 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 3190 0 0 {name=l370 lab=settled}
C {lab_pin.sym} 700 3220 0 0 {name=l371 lab=waking}
C {lab_pin.sym} 740 3250 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 740 3220 0 0 {name=l373 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 3220 0 0 {name=MNBP W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {shorts RFP while waking, 2 um to settle ap in time} 1010 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 3190 0 0 {name=l374 lab=ap}
C {lab_pin.sym} 960 3220 0 0 {name=l375 lab=waking}
C {lab_pin.sym} 1000 3250 0 0 {name=l376 lab=bp}
C {lab_pin.sym} 1000 3220 0 0 {name=l377 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3220 0 0 {name=MPBP W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {shorts RFP while waking, 2 um to settle ap in time} 1270 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 3250 0 0 {name=l378 lab=ap}
C {lab_pin.sym} 1220 3220 0 0 {name=l379 lab=settled}
C {lab_pin.sym} 1260 3190 0 0 {name=l380 lab=bp}
C {lab_pin.sym} 1260 3220 0 0 {name=l381 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3220 0 0 {name=MNBN W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {shorts RFN while waking, 2 um to settle an in time} 1530 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3190 0 0 {name=l382 lab=an}
C {lab_pin.sym} 1480 3220 0 0 {name=l383 lab=waking}
C {lab_pin.sym} 1520 3250 0 0 {name=l384 lab=bn}
C {lab_pin.sym} 1520 3220 0 0 {name=l385 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3220 0 0 {name=MPBN W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {shorts RFN while waking, 2 um to settle an in time} 1790 3260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 3250 0 0 {name=l386 lab=an}
C {lab_pin.sym} 1740 3220 0 0 {name=l387 lab=settled}
C {lab_pin.sym} 1780 3190 0 0 {name=l388 lab=bn}
C {lab_pin.sym} 1780 3220 0 0 {name=l389 lab=vdd}
