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
T {clears first node in reset} 1628 268 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1828 188 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1828 268 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 1828 348 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 2068 188 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 2068 268 0 0 0.15 0.15 {}
T {full size for 2.4 GHz at ss} 2068 348 0 0 0.15 0.15 {}
T {holds output low in reset} 2228 268 0 0 0.15 0.15 {}
T {estimated wire load} 2360 272 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 2588 28 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 2588 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 2588 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 2828 188 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 2828 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 2828 348 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3068 188 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3068 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3068 348 0 0 0.15 0.15 {}
T {holds output low in reset} 3228 268 0 0 0.15 0.15 {}
T {estimated wire load} 3360 272 0 0 0.15 0.15 {}
T {kit buffer for 10 fF} 3500 592 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3588 28 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3588 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 3588 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3828 188 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3828 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 3828 348 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4068 188 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4068 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4068 348 0 0 0.15 0.15 {}
T {holds output low in reset} 4228 268 0 0 0.15 0.15 {}
T {estimated wire load} 4360 272 0 0 0.15 0.15 {}
T {kit buffer for 10 fF} 4500 592 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4588 28 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4588 108 0 0 0.15 0.15 {}
T {small, only discharges first node} 4588 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4828 188 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4828 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 4828 348 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 5068 188 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 5068 268 0 0 0.15 0.15 {}
T {0.7 size keeps the ripple short} 5068 348 0 0 0.15 0.15 {}
T {holds output low in reset} 5228 268 0 0 0.15 0.15 {}
T {estimated wire load} 5360 272 0 0 0.15 0.15 {}
T {kit buffer for 10 fF} 5460 232 0 0 0.15 0.15 {}
T {Reset synchroniser} -60 -150 0 0 0.3 0.3 {}
T {Reset gate} 700 40 0 0 0.3 0.3 {}
T {Stage 1, divide by 2} 1340 -150 0 0 0.3 0.3 {}
T {Stage 2, divide by 4} 2500 -150 0 0 0.3 0.3 {}
T {Stage 3, divide by 8} 3500 -150 0 0 0.3 0.3 {}
T {Stage 4, divide by 16} 4500 -150 0 0 0.3 0.3 {}
N 20 -30 20 0 {lab=vdd}
N 20 30 20 50 {lab=#net1}
N 20 240 20 270 {lab=vss}
N 20 110 20 210 {lab=#net2}
N 260 130 260 160 {lab=vdd}
N 260 320 260 350 {lab=vss}
N 260 190 260 210 {lab=#net3}
N 260 270 260 290 {lab=#net4}
N 500 130 500 160 {lab=vdd}
N 500 320 500 350 {lab=vss}
N 500 190 500 210 {lab=#net5}
N 500 270 500 290 {lab=#net6}
N 20 200 180 200 {lab=#net2}
N 180 200 180 240 {lab=#net2}
N 180 240 220 240 {lab=#net2}
N 260 200 420 200 {lab=#net3}
N 420 160 460 160 {lab=#net3}
N 420 160 420 320 {lab=#net3}
N 420 320 460 320 {lab=#net3}
N -40 80 -20 80 {lab=clk}
N -40 80 -40 400 {lab=clk}
N 200 160 220 160 {lab=clk}
N 200 160 200 400 {lab=clk}
N 200 320 220 320 {lab=clk}
N 440 240 460 240 {lab=clk}
N 440 240 440 400 {lab=clk}
N -60 -80 -60 240 {lab=rst_n}
N -60 240 -20 240 {lab=rst_n}
N -60 0 -20 0 {lab=rst_n}
N -200 -80 -60 -80 {lab=rst_n}
N -200 400 -40 400 {lab=clk}
N 500 200 720 200 {lab=#net5}
N 640 200 640 210 {lab=#net5}
N 780 130 780 160 {lab=vdd}
N 780 240 780 270 {lab=vss}
N 720 160 740 160 {lab=#net5}
N 720 160 720 240 {lab=#net5}
N 720 240 740 240 {lab=#net5}
N 780 190 780 210 {lab=#net7}
N 900 130 900 160 {lab=vdd}
N 1060 130 1060 160 {lab=vdd}
N 1060 320 1060 350 {lab=vss}
N 780 200 840 200 {lab=#net7}
N 840 160 860 160 {lab=#net7}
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
N 1420 -30 1420 0 {lab=vdd}
N 1420 30 1420 50 {lab=#net10}
N 1420 110 1420 130 {lab=#net11}
N 1420 240 1420 270 {lab=vss}
N 1420 190 1420 210 {lab=#net12}
N 1620 240 1620 270 {lab=vss}
N 1620 200 1620 210 {lab=#net12}
N 1560 240 1580 240 {lab=#net8}
N 1560 240 1560 460 {lab=#net8}
N 1820 130 1820 160 {lab=vdd}
N 1820 320 1820 350 {lab=vss}
N 1820 190 1820 210 {lab=#net13}
N 1820 270 1820 290 {lab=#net14}
N 2060 130 2060 160 {lab=vdd}
N 2060 320 2060 350 {lab=vss}
N 2060 190 2060 210 {lab=d2}
N 2060 270 2060 290 {lab=#net15}
N 1420 200 1740 200 {lab=#net12}
N 1740 200 1740 240 {lab=#net12}
N 1740 240 1780 240 {lab=#net12}
N 1820 200 1980 200 {lab=#net13}
N 1980 160 2020 160 {lab=#net13}
N 1980 160 1980 320 {lab=#net13}
N 1980 320 2020 320 {lab=#net13}
N 1360 160 1380 160 {lab=clk}
N 1360 160 1360 400 {lab=clk}
N 1760 160 1780 160 {lab=clk}
N 1760 160 1760 400 {lab=clk}
N 1760 320 1780 320 {lab=clk}
N 2000 240 2020 240 {lab=clk}
N 2000 240 2000 400 {lab=clk}
N 1340 -80 1340 240 {lab=d2}
N 1340 240 1380 240 {lab=d2}
N 1340 0 1380 0 {lab=d2}
N 2220 240 2220 270 {lab=vss}
N 2060 200 2440 200 {lab=d2}
N 2220 200 2220 210 {lab=d2}
N 2340 200 2340 210 {lab=d2}
N 2380 -80 2380 200 {lab=d2}
N 1340 -80 2380 -80 {lab=d2}
N 2160 240 2180 240 {lab=#net8}
N 2160 240 2160 460 {lab=#net8}
N 2440 200 2440 400 {lab=d2}
N 2440 400 3000 400 {lab=d2}
N 2580 -30 2580 0 {lab=vdd}
N 2580 30 2580 50 {lab=#net16}
N 2580 240 2580 270 {lab=vss}
N 2580 110 2580 210 {lab=#net17}
N 2820 130 2820 160 {lab=vdd}
N 2820 320 2820 350 {lab=vss}
N 2820 190 2820 210 {lab=#net18}
N 2820 270 2820 290 {lab=#net19}
N 3060 130 3060 160 {lab=vdd}
N 3060 320 3060 350 {lab=vss}
N 3060 190 3060 210 {lab=#net20}
N 3060 270 3060 290 {lab=#net21}
N 2580 200 2740 200 {lab=#net17}
N 2740 200 2740 240 {lab=#net17}
N 2740 240 2780 240 {lab=#net17}
N 2820 200 2980 200 {lab=#net18}
N 2980 160 3020 160 {lab=#net18}
N 2980 160 2980 320 {lab=#net18}
N 2980 320 3020 320 {lab=#net18}
N 2520 80 2540 80 {lab=d2}
N 2520 80 2520 400 {lab=d2}
N 2760 160 2780 160 {lab=d2}
N 2760 160 2760 400 {lab=d2}
N 2760 320 2780 320 {lab=d2}
N 3000 240 3020 240 {lab=d2}
N 3000 240 3000 400 {lab=d2}
N 2500 -80 2500 240 {lab=#net20}
N 2500 240 2540 240 {lab=#net20}
N 2500 0 2540 0 {lab=#net20}
N 3220 240 3220 270 {lab=vss}
N 3060 200 3440 200 {lab=#net20}
N 3220 200 3220 210 {lab=#net20}
N 3340 200 3340 210 {lab=#net20}
N 3380 -80 3380 200 {lab=#net20}
N 2500 -80 3380 -80 {lab=#net20}
N 3160 240 3180 240 {lab=#net8}
N 3160 240 3160 460 {lab=#net8}
N 3440 200 3440 400 {lab=#net20}
N 3440 400 4000 400 {lab=#net20}
N 3440 400 3440 560 {lab=#net20}
N 3580 -30 3580 0 {lab=vdd}
N 3580 30 3580 50 {lab=#net22}
N 3580 240 3580 270 {lab=vss}
N 3580 110 3580 210 {lab=#net23}
N 3820 130 3820 160 {lab=vdd}
N 3820 320 3820 350 {lab=vss}
N 3820 190 3820 210 {lab=#net24}
N 3820 270 3820 290 {lab=#net25}
N 4060 130 4060 160 {lab=vdd}
N 4060 320 4060 350 {lab=vss}
N 4060 190 4060 210 {lab=#net26}
N 4060 270 4060 290 {lab=#net27}
N 3580 200 3740 200 {lab=#net23}
N 3740 200 3740 240 {lab=#net23}
N 3740 240 3780 240 {lab=#net23}
N 3820 200 3980 200 {lab=#net24}
N 3980 160 4020 160 {lab=#net24}
N 3980 160 3980 320 {lab=#net24}
N 3980 320 4020 320 {lab=#net24}
N 3520 80 3540 80 {lab=#net20}
N 3520 80 3520 400 {lab=#net20}
N 3760 160 3780 160 {lab=#net20}
N 3760 160 3760 400 {lab=#net20}
N 3760 320 3780 320 {lab=#net20}
N 4000 240 4020 240 {lab=#net20}
N 4000 240 4000 400 {lab=#net20}
N 3500 -80 3500 240 {lab=#net26}
N 3500 240 3540 240 {lab=#net26}
N 3500 0 3540 0 {lab=#net26}
N 4220 240 4220 270 {lab=vss}
N 4060 200 4440 200 {lab=#net26}
N 4220 200 4220 210 {lab=#net26}
N 4340 200 4340 210 {lab=#net26}
N 4380 -80 4380 200 {lab=#net26}
N 3500 -80 4380 -80 {lab=#net26}
N 4160 240 4180 240 {lab=#net8}
N 4160 240 4160 460 {lab=#net8}
N 4440 200 4440 400 {lab=#net26}
N 4440 400 5000 400 {lab=#net26}
N 4440 400 4440 560 {lab=#net26}
N 4580 -30 4580 0 {lab=vdd}
N 4580 30 4580 50 {lab=#net28}
N 4580 240 4580 270 {lab=vss}
N 4580 110 4580 210 {lab=#net29}
N 4820 130 4820 160 {lab=vdd}
N 4820 320 4820 350 {lab=vss}
N 4820 190 4820 210 {lab=#net30}
N 4820 270 4820 290 {lab=#net31}
N 5060 130 5060 160 {lab=vdd}
N 5060 320 5060 350 {lab=vss}
N 5060 190 5060 210 {lab=#net32}
N 5060 270 5060 290 {lab=#net33}
N 4580 200 4740 200 {lab=#net29}
N 4740 200 4740 240 {lab=#net29}
N 4740 240 4780 240 {lab=#net29}
N 4820 200 4980 200 {lab=#net30}
N 4980 160 5020 160 {lab=#net30}
N 4980 160 4980 320 {lab=#net30}
N 4980 320 5020 320 {lab=#net30}
N 4520 80 4540 80 {lab=#net26}
N 4520 80 4520 400 {lab=#net26}
N 4760 160 4780 160 {lab=#net26}
N 4760 160 4760 400 {lab=#net26}
N 4760 320 4780 320 {lab=#net26}
N 5000 240 5020 240 {lab=#net26}
N 5000 240 5000 400 {lab=#net26}
N 4500 -80 4500 240 {lab=#net32}
N 4500 240 4540 240 {lab=#net32}
N 4500 0 4540 0 {lab=#net32}
N 5220 240 5220 270 {lab=vss}
N 5060 200 5400 200 {lab=#net32}
N 5220 200 5220 210 {lab=#net32}
N 5340 200 5340 210 {lab=#net32}
N 5380 -80 5380 200 {lab=#net32}
N 4500 -80 5380 -80 {lab=#net32}
N 5160 240 5180 240 {lab=#net8}
N 5160 240 5160 460 {lab=#net8}
N -40 400 2000 400 {lab=clk}
N 1120 460 5160 460 {lab=#net8}
N 1300 80 1380 80 {lab=#net8}
N 1300 80 1300 460 {lab=#net8}
C {ipin.sym} -200 400 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=rst_n}
C {opin.sym} 5480 200 0 0 {name=p3 lab=fb}
C {opin.sym} 3520 560 0 0 {name=p4 lab=q4}
C {opin.sym} 4520 560 0 0 {name=p5 lab=q8}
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
C {lab_pin.sym} 1620 270 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 1820 130 1 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1820 350 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 2060 130 1 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2060 240 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2060 350 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 2220 270 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 2340 270 3 0 {name=l30 lab=vss}
C {lab_wire.sym} 2440 200 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 2580 -30 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} 2580 80 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2580 270 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 2820 130 1 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2820 240 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2820 350 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 3060 130 1 0 {name=l38 lab=vdd}
C {lab_pin.sym} 3060 240 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3060 350 3 0 {name=l40 lab=vss}
C {lab_pin.sym} 3220 270 3 0 {name=l41 lab=vss}
C {lab_pin.sym} 3340 270 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 3580 -30 1 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3580 80 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 3580 270 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 3820 130 1 0 {name=l46 lab=vdd}
C {lab_pin.sym} 3820 240 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3820 350 3 0 {name=l48 lab=vss}
C {lab_pin.sym} 4060 130 1 0 {name=l49 lab=vdd}
C {lab_pin.sym} 4060 240 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 4060 350 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 4220 270 3 0 {name=l52 lab=vss}
C {lab_pin.sym} 4340 270 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 4580 -30 1 0 {name=l54 lab=vdd}
C {lab_pin.sym} 4580 80 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 4580 270 3 0 {name=l56 lab=vss}
C {lab_pin.sym} 4820 130 1 0 {name=l57 lab=vdd}
C {lab_pin.sym} 4820 240 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 4820 350 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 5060 130 1 0 {name=l60 lab=vdd}
C {lab_pin.sym} 5060 240 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 5060 350 3 0 {name=l62 lab=vss}
C {lab_pin.sym} 5220 270 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 5340 270 3 0 {name=l64 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MPC1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNB1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MNC1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 160 0 0 {name=MPD1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 240 0 0 {name=MND1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=MNE1 W=1.5 L=0.15 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=MNQ1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2340 240 0 0 {name=CWQ1 m=1 value=2f}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MPA2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 80 0 0 {name=MPB2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 240 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 160 0 0 {name=MPC2 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=MNB2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MNC2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3040 160 0 0 {name=MPD2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 240 0 0 {name=MND2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 320 0 0 {name=MNE2 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 240 0 0 {name=MNQ2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 3340 240 0 0 {name=CWQ2 m=1 value=2f}
C {sky130_stdcells/buf_2.sym} 3480 560 0 0 {name=XB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} 3560 0 0 0 {name=MPA3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3560 80 0 0 {name=MPB3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3560 240 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 160 0 0 {name=MPC3 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 240 0 0 {name=MNB3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 320 0 0 {name=MNC3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4040 160 0 0 {name=MPD3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 240 0 0 {name=MND3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 320 0 0 {name=MNE3 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 240 0 0 {name=MNQ3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4340 240 0 0 {name=CWQ3 m=1 value=2f}
C {sky130_stdcells/buf_2.sym} 4480 560 0 0 {name=XB8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} 4560 0 0 0 {name=MPA4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4560 80 0 0 {name=MPB4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4560 240 0 0 {name=MNA4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4800 160 0 0 {name=MPC4 W=0.7 L=0.15 nf=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 240 0 0 {name=MNB4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 320 0 0 {name=MNC4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5040 160 0 0 {name=MPD4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5040 240 0 0 {name=MND4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5040 320 0 0 {name=MNE4 W=1.05 L=0.15 nf=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5200 240 0 0 {name=MNQ4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 5340 240 0 0 {name=CWQ4 m=1 value=2f}
C {sky130_stdcells/buf_2.sym} 5440 200 0 0 {name=XB16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
