v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase check} 0 -400 0 0 0.5 0.5 {}
T {The detector's pulse (up or dn) clocks the flop through a chain of the reset path's own NAND2,} 0 -340 0 0 0.2 0.2 {}
T {with the pulse as data, so phase_high reads high when the pulse outlasts the chain, that is when} 0 -320 0 0 0.2 0.2 {}
T {the phase error exceeds the bound on either side. A missing edge holds the pulse, and phase_high, high.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=upb}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=phase_high}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}

C {sky130_stdcells/inv_1.sym} 0 40 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 40 0 1 {name=l1 lab=dn}
T {dn a stage late, as upb is} -40 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 160 20 0 0 {name=xpulse VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 100 0 0 1 {name=l2 lab=upb}
N 40 40 100 40 {lab=dn_b}
T {pulse, up or dn} 120 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 420 20 0 0 {name=xstage1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 220 20 320 20 {lab=pulse}
N 320 20 320 0 {lab=pulse}
N 320 0 360 0 {lab=pulse}
C {lab_pin.sym} 360 40 0 1 {name=l3 lab=vdd}
T {replica of the zero-error pulse} 380 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 20 0 0 {name=xstage2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 480 20 600 20 {lab=stage1}
N 600 20 600 0 {lab=stage1}
N 600 0 640 0 {lab=stage1}
C {lab_pin.sym} 640 40 0 1 {name=l4 lab=vdd}
T {replica of the zero-error pulse} 660 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 980 20 0 0 {name=xstage3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 760 20 880 20 {lab=stage2}
N 880 20 880 0 {lab=stage2}
N 880 0 920 0 {lab=stage2}
C {lab_pin.sym} 920 40 0 1 {name=l5 lab=vdd}
T {replica of the zero-error pulse} 940 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1260 20 0 0 {name=xstage4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1040 20 1160 20 {lab=stage3}
N 1160 20 1160 0 {lab=stage3}
N 1160 0 1200 0 {lab=stage3}
C {lab_pin.sym} 1200 40 0 1 {name=l6 lab=vdd}
T {replica of the zero-error pulse} 1220 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1540 20 0 0 {name=xstage5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1320 20 1440 20 {lab=stage4}
N 1440 20 1440 0 {lab=stage4}
N 1440 0 1480 0 {lab=stage4}
C {lab_pin.sym} 1480 40 0 1 {name=l7 lab=vdd}
T {replica of the zero-error pulse} 1500 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1820 20 0 0 {name=xstage6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1600 20 1720 20 {lab=stage5}
N 1720 20 1720 0 {lab=stage5}
N 1720 0 1760 0 {lab=stage5}
C {lab_pin.sym} 1760 40 0 1 {name=l8 lab=vdd}
T {replica of the zero-error pulse} 1780 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2100 20 0 0 {name=xstage7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1880 20 2000 20 {lab=stage6}
N 2000 20 2000 0 {lab=stage6}
N 2000 0 2040 0 {lab=stage6}
C {lab_pin.sym} 2040 40 0 1 {name=l9 lab=vdd}
T {replica of the zero-error pulse} 2060 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 420 260 0 0 {name=xstage8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2160 20 2180 20 {lab=stage7}
N 2180 20 2180 140 {lab=stage7}
N 2180 140 320 140 {lab=stage7}
N 320 140 320 240 {lab=stage7}
N 320 240 360 240 {lab=stage7}
C {lab_pin.sym} 360 280 0 1 {name=l10 lab=vdd}
T {replica of the zero-error pulse} 380 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 260 0 0 {name=xstage9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 480 260 600 260 {lab=stage8}
N 600 260 600 240 {lab=stage8}
N 600 240 640 240 {lab=stage8}
C {lab_pin.sym} 640 280 0 1 {name=l11 lab=vdd}
T {replica of the zero-error pulse} 660 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 980 260 0 0 {name=xstage10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 760 260 880 260 {lab=stage9}
N 880 260 880 240 {lab=stage9}
N 880 240 920 240 {lab=stage9}
C {lab_pin.sym} 920 280 0 1 {name=l12 lab=vdd}
T {replica of the zero-error pulse} 940 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1260 260 0 0 {name=xstage11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1040 260 1160 260 {lab=stage10}
N 1160 260 1160 240 {lab=stage10}
N 1160 240 1200 240 {lab=stage10}
C {lab_pin.sym} 1200 280 0 1 {name=l13 lab=vdd}
T {replica of the zero-error pulse} 1220 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1540 260 0 0 {name=xstage12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1320 260 1440 260 {lab=stage11}
N 1440 260 1440 240 {lab=stage11}
N 1440 240 1480 240 {lab=stage11}
C {lab_pin.sym} 1480 280 0 1 {name=l14 lab=vdd}
T {replica of the zero-error pulse} 1500 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1820 260 0 0 {name=xstage13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1600 260 1720 260 {lab=stage12}
N 1720 260 1720 240 {lab=stage12}
N 1720 240 1760 240 {lab=stage12}
C {lab_pin.sym} 1760 280 0 1 {name=l15 lab=vdd}
T {adds to the bound} 1780 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2100 260 0 0 {name=xstage14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1880 260 2000 260 {lab=stage13}
N 2000 260 2000 240 {lab=stage13}
N 2000 240 2040 240 {lab=stage13}
C {lab_pin.sym} 2040 280 0 1 {name=l16 lab=vdd}
T {adds to the bound} 2060 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2380 260 0 0 {name=xtrim1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2160 260 2340 260 {lab=stage14}
T {adds to the bound, a finer step} 2340 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2540 260 0 0 {name=xtrim2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2420 260 2500 260 {lab=sample_b}
T {adds to the bound, a finer step} 2500 290 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2830 270 0 0 {name=xflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2580 260 2740 260 {lab=sample}
C {lab_pin.sym} 2740 280 0 1 {name=l17 lab=pulse}
C {lab_pin.sym} 2920 260 0 0 {name=l18 lab=phase_high}
T {samples the pulse at the chain's end} 2770 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 20 0 0 {name=l19 lab=pulse}
