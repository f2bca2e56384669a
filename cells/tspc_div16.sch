v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-16} -200 -500 0 0 0.4 0.4 {}
T {Reset is asserted at once and released on a clk rising edge by the first flip-flop.} -200 -450 0 0 0.2 0.2 {}
T {Stage 1 clears its first node rather than its evaluate stack, so the release cannot} -200 -430 0 0 0.2 0.2 {}
T {toggle it in the same clk cycle. The first fb edge follows the second clk edge after} -200 -410 0 0 0.2 0.2 {}
T {rst_n rises, delayed by the ripple through four stages.} -200 -390 0 0 0.2 0.2 {}
T {0.7 size, light clk load} 28 28 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 28 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 28 268 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 268 188 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 268 268 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 268 348 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 508 188 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 508 268 0 0 0.15 0.15 {}
T {0.7 size, light clk load} 508 348 0 0 0.15 0.15 {}
T {estimated wire load} 660 272 0 0 0.15 0.15 {}
T {minimum inverter} 788 188 0 0 0.15 0.15 {}
T {minimum inverter} 788 268 0 0 0.15 0.15 {}
T {synchronous release} 908 188 0 0 0.15 0.15 {}
T {asynchronous assert} 1068 188 0 0 0.15 0.15 {}
T {NAND stack} 1068 268 0 0 0.15 0.15 {}
T {NAND stack} 1068 348 0 0 0.15 0.15 {}
T {estimated wire load, six gates} 1200 272 0 0 0.15 0.15 {}
T {three in series, wide for 2.4 GHz} 1428 28 0 0 0.15 0.15 {}
T {blocks precharge in reset} 1428 108 0 0 0.15 0.15 {}
T {three in series, wide for 2.4 GHz} 1428 188 0 0 0.15 0.15 {}
T {small, only discharges first node} 1428 268 0 0 0.15 0.15 {}
T {clears first node in reset} 1548 268 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1668 188 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1668 268 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1668 348 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1908 188 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1908 268 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1908 348 0 0 0.15 0.15 {}
T {holds output low in reset} 2068 268 0 0 0.15 0.15 {}
T {estimated wire load} 2160 272 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2428 28 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2428 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 2428 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2668 188 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2668 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2668 348 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2908 188 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2908 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 2908 348 0 0 0.15 0.15 {}
T {holds output low in reset} 3068 268 0 0 0.15 0.15 {}
T {estimated wire load} 3160 272 0 0 0.15 0.15 {}
T {kit buffer for 10 fF} 3260 592 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3428 28 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3428 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 3428 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3668 188 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3668 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3668 348 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3908 188 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3908 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 3908 348 0 0 0.15 0.15 {}
T {holds output low in reset} 4068 268 0 0 0.15 0.15 {}
T {estimated wire load} 4160 272 0 0 0.15 0.15 {}
T {kit buffer for 10 fF} 4260 592 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4428 28 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4428 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 4428 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4668 188 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4668 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4668 348 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4908 188 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4908 268 0 0 0.15 0.15 {}
T {0.7 size, short ripple} 4908 348 0 0 0.15 0.15 {}
T {holds output low in reset} 5068 268 0 0 0.15 0.15 {}
T {estimated wire load} 5160 272 0 0 0.15 0.15 {}
T {kit buffer for 10 fF} 5260 232 0 0 0.15 0.15 {}
T {Reset synchroniser} -60 -150 0 0 0.3 0.3 {}
T {Reset gate} 700 40 0 0 0.3 0.3 {}
T {Stage 1, divide by 2} 1340 -150 0 0 0.3 0.3 {}
T {Stage 2, divide by 4} 2340 -150 0 0 0.3 0.3 {}
T {Stage 3, divide by 8} 3340 -150 0 0 0.3 0.3 {}
T {Stage 4, divide by 16} 4340 -150 0 0 0.3 0.3 {}
N 20 0 20 -30 {lab=vdd}
N 20 30 20 50 {lab=#net1}
N 20 240 20 270 {lab=vss}
N 20 110 20 210 {lab=#net2}
N 260 160 260 130 {lab=vdd}
N 260 320 260 350 {lab=vss}
N 260 190 260 210 {lab=#net3}
N 260 270 260 290 {lab=#net4}
N 500 160 500 130 {lab=vdd}
N 500 320 500 350 {lab=vss}
N 500 190 500 210 {lab=#net5}
N 500 270 500 290 {lab=#net6}
N 20 200 180 200 {lab=#net2}
N 180 200 180 240 {lab=#net2}
N 180 240 220 240 {lab=#net2}
N 260 200 420 200 {lab=#net3}
N 460 160 420 160 {lab=#net3}
N 420 160 420 320 {lab=#net3}
N 420 320 460 320 {lab=#net3}
N -20 80 -40 80 {lab=clk}
N -40 80 -40 400 {lab=clk}
N 220 160 200 160 {lab=clk}
N 200 160 200 400 {lab=clk}
N 220 320 200 320 {lab=clk}
N 460 240 440 240 {lab=clk}
N 440 240 440 400 {lab=clk}
N -60 -80 -60 240 {lab=rst_n}
N -60 240 -20 240 {lab=rst_n}
N -60 0 -20 0 {lab=rst_n}
N -200 -80 -60 -80 {lab=rst_n}
N -200 400 -40 400 {lab=clk}
N 500 200 720 200 {lab=#net5}
N 640 210 640 200 {lab=#net5}
N 780 160 780 130 {lab=vdd}
N 780 240 780 270 {lab=vss}
N 740 160 720 160 {lab=#net5}
N 720 160 720 240 {lab=#net5}
N 720 240 740 240 {lab=#net5}
N 780 190 780 210 {lab=#net7}
N 900 160 900 130 {lab=vdd}
N 1060 160 1060 130 {lab=vdd}
N 1060 320 1060 350 {lab=vss}
N 780 200 840 200 {lab=#net7}
N 860 160 840 160 {lab=#net7}
N 840 160 840 320 {lab=#net7}
N 840 320 1020 320 {lab=#net7}
N 900 190 900 200 {lab=#net8}
N 900 200 1060 200 {lab=#net8}
N 1060 200 1120 200 {lab=#net8}
N 1120 200 1120 460 {lab=#net8}
N 1060 190 1060 210 {lab=#net8}
N 1060 270 1060 290 {lab=#net9}
N -60 -80 1000 -80 {lab=rst_n}
N 1000 -80 1000 240 {lab=rst_n}
N 1000 240 1020 240 {lab=rst_n}
N 1000 160 1020 160 {lab=rst_n}
N 1120 200 1180 200 {lab=#net8}
N 1180 200 1180 210 {lab=#net8}
N 1420 0 1420 -30 {lab=vdd}
N 1420 30 1420 50 {lab=#net10}
N 1420 110 1420 130 {lab=#net11}
N 1420 240 1420 270 {lab=vss}
N 1420 190 1420 210 {lab=#net12}
N 1540 240 1540 270 {lab=vss}
N 1540 210 1540 200 {lab=#net12}
N 1500 240 1480 240 {lab=#net8}
N 1480 240 1480 460 {lab=#net8}
N 1660 160 1660 130 {lab=vdd}
N 1660 320 1660 350 {lab=vss}
N 1660 190 1660 210 {lab=#net13}
N 1660 270 1660 290 {lab=#net14}
N 1900 160 1900 130 {lab=vdd}
N 1900 320 1900 350 {lab=vss}
N 1900 190 1900 210 {lab=d2}
N 1900 270 1900 290 {lab=#net15}
N 1420 200 1580 200 {lab=#net12}
N 1580 200 1580 240 {lab=#net12}
N 1580 240 1620 240 {lab=#net12}
N 1660 200 1820 200 {lab=#net13}
N 1860 160 1820 160 {lab=#net13}
N 1820 160 1820 320 {lab=#net13}
N 1820 320 1860 320 {lab=#net13}
N 1380 160 1360 160 {lab=clk}
N 1360 160 1360 400 {lab=clk}
N 1620 160 1600 160 {lab=clk}
N 1600 160 1600 400 {lab=clk}
N 1620 320 1600 320 {lab=clk}
N 1860 240 1840 240 {lab=clk}
N 1840 240 1840 400 {lab=clk}
N 1340 -80 1340 240 {lab=d2}
N 1340 240 1380 240 {lab=d2}
N 1340 0 1380 0 {lab=d2}
N 2060 240 2060 270 {lab=vss}
N 1900 200 2280 200 {lab=d2}
N 2060 210 2060 200 {lab=d2}
N 2140 210 2140 200 {lab=d2}
N 1960 200 1960 -80 {lab=d2}
N 1960 -80 1340 -80 {lab=d2}
N 2020 240 2000 240 {lab=#net8}
N 2000 240 2000 460 {lab=#net8}
N 2280 200 2280 400 {lab=d2}
N 2280 400 2840 400 {lab=d2}
N 2420 0 2420 -30 {lab=vdd}
N 2420 30 2420 50 {lab=#net16}
N 2420 240 2420 270 {lab=vss}
N 2420 110 2420 210 {lab=#net17}
N 2660 160 2660 130 {lab=vdd}
N 2660 320 2660 350 {lab=vss}
N 2660 190 2660 210 {lab=#net18}
N 2660 270 2660 290 {lab=#net19}
N 2900 160 2900 130 {lab=vdd}
N 2900 320 2900 350 {lab=vss}
N 2900 190 2900 210 {lab=#net20}
N 2900 270 2900 290 {lab=#net21}
N 2420 200 2580 200 {lab=#net17}
N 2580 200 2580 240 {lab=#net17}
N 2580 240 2620 240 {lab=#net17}
N 2660 200 2820 200 {lab=#net18}
N 2860 160 2820 160 {lab=#net18}
N 2820 160 2820 320 {lab=#net18}
N 2820 320 2860 320 {lab=#net18}
N 2380 80 2360 80 {lab=d2}
N 2360 80 2360 400 {lab=d2}
N 2620 160 2600 160 {lab=d2}
N 2600 160 2600 400 {lab=d2}
N 2620 320 2600 320 {lab=d2}
N 2860 240 2840 240 {lab=d2}
N 2840 240 2840 400 {lab=d2}
N 2340 -80 2340 240 {lab=#net20}
N 2340 240 2380 240 {lab=#net20}
N 2340 0 2380 0 {lab=#net20}
N 3060 240 3060 270 {lab=vss}
N 2900 200 3280 200 {lab=#net20}
N 3060 210 3060 200 {lab=#net20}
N 3140 210 3140 200 {lab=#net20}
N 2960 200 2960 -80 {lab=#net20}
N 2960 -80 2340 -80 {lab=#net20}
N 3020 240 3000 240 {lab=#net8}
N 3000 240 3000 460 {lab=#net8}
N 3280 200 3280 400 {lab=#net20}
N 3280 400 3840 400 {lab=#net20}
N 3200 200 3200 560 {lab=#net20}
N 3420 0 3420 -30 {lab=vdd}
N 3420 30 3420 50 {lab=#net22}
N 3420 240 3420 270 {lab=vss}
N 3420 110 3420 210 {lab=#net23}
N 3660 160 3660 130 {lab=vdd}
N 3660 320 3660 350 {lab=vss}
N 3660 190 3660 210 {lab=#net24}
N 3660 270 3660 290 {lab=#net25}
N 3900 160 3900 130 {lab=vdd}
N 3900 320 3900 350 {lab=vss}
N 3900 190 3900 210 {lab=#net26}
N 3900 270 3900 290 {lab=#net27}
N 3420 200 3580 200 {lab=#net23}
N 3580 200 3580 240 {lab=#net23}
N 3580 240 3620 240 {lab=#net23}
N 3660 200 3820 200 {lab=#net24}
N 3860 160 3820 160 {lab=#net24}
N 3820 160 3820 320 {lab=#net24}
N 3820 320 3860 320 {lab=#net24}
N 3380 80 3360 80 {lab=#net20}
N 3360 80 3360 400 {lab=#net20}
N 3620 160 3600 160 {lab=#net20}
N 3600 160 3600 400 {lab=#net20}
N 3620 320 3600 320 {lab=#net20}
N 3860 240 3840 240 {lab=#net20}
N 3840 240 3840 400 {lab=#net20}
N 3340 -80 3340 240 {lab=#net26}
N 3340 240 3380 240 {lab=#net26}
N 3340 0 3380 0 {lab=#net26}
N 4060 240 4060 270 {lab=vss}
N 3900 200 4280 200 {lab=#net26}
N 4060 210 4060 200 {lab=#net26}
N 4140 210 4140 200 {lab=#net26}
N 3960 200 3960 -80 {lab=#net26}
N 3960 -80 3340 -80 {lab=#net26}
N 4020 240 4000 240 {lab=#net8}
N 4000 240 4000 460 {lab=#net8}
N 4280 200 4280 400 {lab=#net26}
N 4280 400 4840 400 {lab=#net26}
N 4200 200 4200 560 {lab=#net26}
N 4420 0 4420 -30 {lab=vdd}
N 4420 30 4420 50 {lab=#net28}
N 4420 240 4420 270 {lab=vss}
N 4420 110 4420 210 {lab=#net29}
N 4660 160 4660 130 {lab=vdd}
N 4660 320 4660 350 {lab=vss}
N 4660 190 4660 210 {lab=#net30}
N 4660 270 4660 290 {lab=#net31}
N 4900 160 4900 130 {lab=vdd}
N 4900 320 4900 350 {lab=vss}
N 4900 190 4900 210 {lab=#net32}
N 4900 270 4900 290 {lab=#net33}
N 4420 200 4580 200 {lab=#net29}
N 4580 200 4580 240 {lab=#net29}
N 4580 240 4620 240 {lab=#net29}
N 4660 200 4820 200 {lab=#net30}
N 4860 160 4820 160 {lab=#net30}
N 4820 160 4820 320 {lab=#net30}
N 4820 320 4860 320 {lab=#net30}
N 4380 80 4360 80 {lab=#net26}
N 4360 80 4360 400 {lab=#net26}
N 4620 160 4600 160 {lab=#net26}
N 4600 160 4600 400 {lab=#net26}
N 4620 320 4600 320 {lab=#net26}
N 4860 240 4840 240 {lab=#net26}
N 4840 240 4840 400 {lab=#net26}
N 4340 -80 4340 240 {lab=#net32}
N 4340 240 4380 240 {lab=#net32}
N 4340 0 4380 0 {lab=#net32}
N 5060 240 5060 270 {lab=vss}
N 4900 200 5200 200 {lab=#net32}
N 5060 210 5060 200 {lab=#net32}
N 5140 210 5140 200 {lab=#net32}
N 4960 200 4960 -80 {lab=#net32}
N 4960 -80 4340 -80 {lab=#net32}
N 5020 240 5000 240 {lab=#net8}
N 5000 240 5000 460 {lab=#net8}
N -40 400 1840 400 {lab=clk}
N 1120 460 5000 460 {lab=#net8}
N 1380 80 1300 80 {lab=#net8}
N 1300 80 1300 460 {lab=#net8}
C {ipin.sym} -200 400 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=rst_n}
C {opin.sym} 5280 200 0 0 {name=p3 lab=fb}
C {opin.sym} 3280 560 0 0 {name=p4 lab=q4}
C {opin.sym} 4280 560 0 0 {name=p5 lab=q8}
C {iopin.sym} -200 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 20 -30 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 270 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 260 130 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 260 350 3 0 {name=l6 lab=vss}
C {lab_pin.sym} 500 130 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 500 240 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 500 350 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 640 270 3 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 130 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 780 270 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 900 130 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 130 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1060 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1060 350 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 1180 270 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 1420 -30 1 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1420 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 160 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1420 270 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 1540 270 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 1660 130 1 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1660 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1660 350 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 1900 130 1 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1900 240 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1900 350 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 2060 270 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 2140 270 3 0 {name=l30 lab=vss}
C {lab_wire.sym} 2280 200 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 2420 -30 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} 2420 80 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2420 270 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 2660 130 1 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2660 240 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2660 350 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 2900 130 1 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2900 240 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2900 350 3 0 {name=l40 lab=vss}
C {lab_pin.sym} 3060 270 3 0 {name=l41 lab=vss}
C {lab_pin.sym} 3140 270 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 3420 -30 1 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3420 80 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 3420 270 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 3660 130 1 0 {name=l46 lab=vdd}
C {lab_pin.sym} 3660 240 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3660 350 3 0 {name=l48 lab=vss}
C {lab_pin.sym} 3900 130 1 0 {name=l49 lab=vdd}
C {lab_pin.sym} 3900 240 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 3900 350 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 4060 270 3 0 {name=l52 lab=vss}
C {lab_pin.sym} 4140 270 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 4420 -30 1 0 {name=l54 lab=vdd}
C {lab_pin.sym} 4420 80 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 4420 270 3 0 {name=l56 lab=vss}
C {lab_pin.sym} 4660 130 1 0 {name=l57 lab=vdd}
C {lab_pin.sym} 4660 240 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 4660 350 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 4900 130 1 0 {name=l60 lab=vdd}
C {lab_pin.sym} 4900 240 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 4900 350 3 0 {name=l62 lab=vss}
C {lab_pin.sym} 5060 270 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 5140 270 3 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPB0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=MPC0 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=MNB0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 0 0 {name=MNC0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 160 0 0 {name=MPD0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MND0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MNE0 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 640 240 0 0 {name=CWQ0 m=1 value=2f}
C {sky130_fd_pr/pfet_01v8.sym} 760 160 0 0 {name=MPI W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=MNI W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=MPN2 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MPN1 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MNN1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MNN2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1180 240 0 0 {name=CWR m=1 value=4f}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPA1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=MPR1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MPB1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 240 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 160 0 0 {name=MPC1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 240 0 0 {name=MNB1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 320 0 0 {name=MNC1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 160 0 0 {name=MPD1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 240 0 0 {name=MND1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=MNE1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 240 0 0 {name=MNQ1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2140 240 0 0 {name=CWQ1 m=1 value=2f}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPA2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 80 0 0 {name=MPB2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2640 160 0 0 {name=MPC2 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 240 0 0 {name=MNB2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 320 0 0 {name=MNC2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 160 0 0 {name=MPD2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 240 0 0 {name=MND2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 320 0 0 {name=MNE2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 240 0 0 {name=MNQ2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 3140 240 0 0 {name=CWQ2 m=1 value=2f}
C {sky130_stdcells/buf_2.sym} 3240 560 0 0 {name=XB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MPA3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 80 0 0 {name=MPB3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 240 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3640 160 0 0 {name=MPC3 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 240 0 0 {name=MNB3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 320 0 0 {name=MNC3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3880 160 0 0 {name=MPD3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 240 0 0 {name=MND3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 320 0 0 {name=MNE3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 240 0 0 {name=MNQ3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4140 240 0 0 {name=CWQ3 m=1 value=2f}
C {sky130_stdcells/buf_2.sym} 4240 560 0 0 {name=XB8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MPA4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4400 80 0 0 {name=MPB4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 240 0 0 {name=MNA4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4640 160 0 0 {name=MPC4 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 240 0 0 {name=MNB4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 320 0 0 {name=MNC4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4880 160 0 0 {name=MPD4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4880 240 0 0 {name=MND4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4880 320 0 0 {name=MNE4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5040 240 0 0 {name=MNQ4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 5140 240 0 0 {name=CWQ4 m=1 value=2f}
C {sky130_stdcells/buf_2.sym} 5240 200 0 0 {name=XB16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
