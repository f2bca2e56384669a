v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=ref}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=rst_n}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=up}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=upb}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xffup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 1 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 1 {name=l3 lab=rb}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=qu}
T {kit flip-flop, D tied high} 40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 360 0 0 0 {name=xffdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 270 -20 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 270 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 270 20 0 0 {name=l7 lab=rb}
C {lab_pin.sym} 450 -20 0 0 {name=l8 lab=qd}
T {kit flip-flop, D tied high} 400 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 720 0 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -20 0 0 {name=l9 lab=qu}
C {lab_pin.sym} 660 20 0 0 {name=l10 lab=qd}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=both_n}
T {both flip-flops set} 760 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1080 0 0 0 {name=xdly1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 0 0 0 {name=l12 lab=both_n}
C {lab_pin.sym} 1120 0 0 0 {name=l13 lab=dly1}
T {reset delay against dead zone} 1120 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1440 0 0 0 {name=xdly2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1400 0 0 0 {name=l14 lab=dly1}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=dly2}
T {reset delay against dead zone} 1480 40 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1800 0 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 -20 0 0 {name=l16 lab=dly2}
C {lab_pin.sym} 1740 20 0 0 {name=l17 lab=rst_n}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=rb}
T {rst_n holds both in reset} 1840 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 220 0 0 {name=xgateup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 200 0 1 {name=l19 lab=qu}
C {lab_pin.sym} -60 240 0 1 {name=l20 lab=rb}
C {lab_pin.sym} 60 220 0 0 {name=l21 lab=up_g}
T {pulse ends on the shared reset} 40 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 360 220 0 0 {name=xinvup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 220 0 0 {name=l22 lab=up_g}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=up_g_b}
T {first stage, complement path} 400 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 720 220 0 0 {name=xdrvupb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 220 0 0 {name=l24 lab=up_g_b}
C {lab_pin.sym} 760 220 0 0 {name=l25 lab=upb}
T {drives pump switch gates} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=Mtgnup W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l26 lab=up_g_d}
C {lab_pin.sym} 1060 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1100 250 0 0 {name=l28 lab=up_g}
C {lab_pin.sym} 1100 220 0 0 {name=l29 lab=vss}
T {pass gate matches inv_1 delay} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=Mtgpup W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l30 lab=up_g_d}
C {lab_pin.sym} 1420 220 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1460 190 0 0 {name=l32 lab=up_g}
C {lab_pin.sym} 1460 220 0 0 {name=l33 lab=vdd}
T {pass gate matches inv_1 delay} 1480 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1800 220 0 0 {name=xdrvup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 220 0 0 {name=l34 lab=up_g_d}
C {lab_pin.sym} 1840 220 0 0 {name=l35 lab=up}
T {drives pump switch gates} 1840 260 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 440 0 0 {name=xgatedn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 420 0 1 {name=l36 lab=qd}
C {lab_pin.sym} -60 460 0 1 {name=l37 lab=rb}
C {lab_pin.sym} 60 440 0 0 {name=l38 lab=dn_g}
T {pulse ends on the shared reset} 40 480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 360 440 0 0 {name=xinvdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 440 0 0 {name=l39 lab=dn_g}
C {lab_pin.sym} 400 440 0 0 {name=l40 lab=dn_g_b}
T {first stage, complement path} 400 480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 720 440 0 0 {name=xdrvdnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 440 0 0 {name=l41 lab=dn_g_b}
C {lab_pin.sym} 760 440 0 0 {name=l42 lab=dnb}
T {drives pump switch gates} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=Mtgndn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l43 lab=dn_g_d}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1100 470 0 0 {name=l45 lab=dn_g}
C {lab_pin.sym} 1100 440 0 0 {name=l46 lab=vss}
T {pass gate matches inv_1 delay} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=Mtgpdn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l47 lab=dn_g_d}
C {lab_pin.sym} 1420 440 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1460 410 0 0 {name=l49 lab=dn_g}
C {lab_pin.sym} 1460 440 0 0 {name=l50 lab=vdd}
T {pass gate matches inv_1 delay} 1480 480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1800 440 0 0 {name=xdrvdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 440 0 0 {name=l51 lab=dn_g_d}
C {lab_pin.sym} 1840 440 0 0 {name=l52 lab=dn}
T {drives pump switch gates} 1840 480 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=Cwup m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 630 0 0 {name=l53 lab=up}
C {lab_pin.sym} 0 690 0 0 {name=l54 lab=vss}
T {estimated wire load to pump} 40 700 0 0 0.2 0.2 {}
C {capa.sym} 360 660 0 0 {name=Cwupb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 630 0 0 {name=l55 lab=upb}
C {lab_pin.sym} 360 690 0 0 {name=l56 lab=vss}
T {estimated wire load to pump} 400 700 0 0 0.2 0.2 {}
C {capa.sym} 720 660 0 0 {name=Cwdn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 630 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 720 690 0 0 {name=l58 lab=vss}
T {estimated wire load to pump} 760 700 0 0 0.2 0.2 {}
C {capa.sym} 1080 660 0 0 {name=Cwdnb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 630 0 0 {name=l59 lab=dnb}
C {lab_pin.sym} 1080 690 0 0 {name=l60 lab=vss}
T {estimated wire load to pump} 1120 700 0 0 0.2 0.2 {}
C {capa.sym} 1440 660 0 0 {name=Cwrb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 630 0 0 {name=l61 lab=rb}
C {lab_pin.sym} 1440 690 0 0 {name=l62 lab=vss}
T {estimated wire load} 1480 700 0 0 0.2 0.2 {}
