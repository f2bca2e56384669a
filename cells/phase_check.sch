v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=upb}
C {ipin.sym} -120 40 0 0 {name=p2 lab=dn}
C {opin.sym} 320 450 0 0 {name=p3 lab=phase_high}
C {iopin.sym} -160 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -160 -210 0 0 {name=p5 lab=vss}
T {Phase check} -160 -400 0 0 0.5 0.5 {}
T {The detector's pulse (up or dn) clocks the flop through a chain of the reset path's own NAND2,} -160 -340 0 0 0.2 0.2 {}
T {with the pulse as data, so phase_high reads high when the pulse outlasts the chain, that is when} -160 -320 0 0 0.2 0.2 {}
T {the phase error exceeds the bound on either side. A missing edge holds the pulse, and phase_high, high.} -160 -300 0 0 0.2 0.2 {}
T {Pulse gate} -40 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 40 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 160 20 0 0 {name=xpulse VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -120 0 100 0 {lab=upb}
N -120 40 -40 40 {lab=dn}
N 40 40 100 40 {lab=#net1}
T {dn a stage late,} -40 80 0 0 0.2 0.2 {}
T {as upb is} -40 100 0 0 0.2 0.2 {}
T {pulse, up or dn} 120 80 0 0 0.2 0.2 {}
T {Delay chain} 380 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 440 20 0 0 {name=xstage1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 220 20 340 20 {lab=#net2}
N 340 20 340 0 {lab=#net2}
N 340 0 380 0 {lab=#net2}
C {lab_pin.sym} 380 40 0 0 {name=l1 sig_type=std_logic lab=vdd}
T {replica of the} 400 80 0 0 0.2 0.2 {}
T {zero-error pulse} 400 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 720 20 0 0 {name=xstage2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 500 20 620 20 {lab=#net3}
N 620 20 620 0 {lab=#net3}
N 620 0 660 0 {lab=#net3}
C {lab_pin.sym} 660 40 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {replica of the} 680 80 0 0 0.2 0.2 {}
T {zero-error pulse} 680 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1000 20 0 0 {name=xstage3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 780 20 900 20 {lab=#net4}
N 900 20 900 0 {lab=#net4}
N 900 0 940 0 {lab=#net4}
C {lab_pin.sym} 940 40 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {replica of the} 960 80 0 0 0.2 0.2 {}
T {zero-error pulse} 960 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1280 20 0 0 {name=xstage4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1060 20 1180 20 {lab=#net5}
N 1180 20 1180 0 {lab=#net5}
N 1180 0 1220 0 {lab=#net5}
C {lab_pin.sym} 1220 40 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {replica of the} 1240 80 0 0 0.2 0.2 {}
T {zero-error pulse} 1240 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1560 20 0 0 {name=xstage5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1340 20 1460 20 {lab=#net6}
N 1460 20 1460 0 {lab=#net6}
N 1460 0 1500 0 {lab=#net6}
C {lab_pin.sym} 1500 40 0 0 {name=l5 sig_type=std_logic lab=vdd}
T {replica of the} 1520 80 0 0 0.2 0.2 {}
T {zero-error pulse} 1520 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1840 20 0 0 {name=xstage6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1620 20 1740 20 {lab=#net7}
N 1740 20 1740 0 {lab=#net7}
N 1740 0 1780 0 {lab=#net7}
C {lab_pin.sym} 1780 40 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {replica of the} 1800 80 0 0 0.2 0.2 {}
T {zero-error pulse} 1800 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2120 20 0 0 {name=xstage7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1900 20 2020 20 {lab=#net8}
N 2020 20 2020 0 {lab=#net8}
N 2020 0 2060 0 {lab=#net8}
C {lab_pin.sym} 2060 40 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {replica of the} 2080 80 0 0 0.2 0.2 {}
T {zero-error pulse} 2080 100 0 0 0.2 0.2 {}
N 2180 20 2200 20 {lab=#net9}
N 2200 20 2200 240 {lab=#net9}
C {sky130_stdcells/nand2_1.sym} 2100 260 0 1 {name=xstage8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2200 240 2160 240 {lab=#net9}
C {lab_pin.sym} 2160 280 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {replica of the} 2060 320 0 0 0.2 0.2 {}
T {zero-error pulse} 2060 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1820 260 0 1 {name=xstage9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2040 260 1920 260 {lab=#net10}
N 1920 260 1920 240 {lab=#net10}
N 1920 240 1880 240 {lab=#net10}
C {lab_pin.sym} 1880 280 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {replica of the} 1780 320 0 0 0.2 0.2 {}
T {zero-error pulse} 1780 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1540 260 0 1 {name=xstage10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1760 260 1640 260 {lab=#net11}
N 1640 260 1640 240 {lab=#net11}
N 1640 240 1600 240 {lab=#net11}
C {lab_pin.sym} 1600 280 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {replica of the} 1500 320 0 0 0.2 0.2 {}
T {zero-error pulse} 1500 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1260 260 0 1 {name=xstage11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1480 260 1360 260 {lab=#net12}
N 1360 260 1360 240 {lab=#net12}
N 1360 240 1320 240 {lab=#net12}
C {lab_pin.sym} 1320 280 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {replica of the} 1220 320 0 0 0.2 0.2 {}
T {zero-error pulse} 1220 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 980 260 0 1 {name=xstage12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1200 260 1080 260 {lab=#net13}
N 1080 260 1080 240 {lab=#net13}
N 1080 240 1040 240 {lab=#net13}
C {lab_pin.sym} 1040 280 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {replica of the} 940 320 0 0 0.2 0.2 {}
T {zero-error pulse} 940 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 260 0 1 {name=xstage13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 920 260 800 260 {lab=#net14}
N 800 260 800 240 {lab=#net14}
N 800 240 760 240 {lab=#net14}
C {lab_pin.sym} 760 280 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {adds to the bound} 660 320 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 420 260 0 1 {name=xstage14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 640 260 520 260 {lab=#net15}
N 520 260 520 240 {lab=#net15}
N 520 240 480 240 {lab=#net15}
C {lab_pin.sym} 480 280 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {adds to the bound} 380 320 0 0 0.2 0.2 {}
T {Trim and sample} -40 180 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 220 260 0 1 {name=xtrim1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 60 260 0 1 {name=xtrim2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 360 260 260 260 {lab=#net16}
N 180 260 100 260 {lab=#net17}
T {adds to the bound,} 130 300 0 0 0.2 0.2 {}
T {a finer step} 130 320 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 120 460 0 0 {name=xflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 20 260 -20 260 {lab=#net18}
N -20 260 -20 450 {lab=#net18}
N -20 450 30 450 {lab=#net18}
N 220 20 280 20 {lab=#net2}
N 280 20 280 140 {lab=#net2}
N 280 140 -60 140 {lab=#net2}
N -60 140 -60 470 {lab=#net2}
N -60 470 30 470 {lab=#net2}
N 210 450 320 450 {lab=phase_high}
T {samples the pulse at} 80 520 0 0 0.2 0.2 {}
T {the chain's end} 80 540 0 0 0.2 0.2 {}
