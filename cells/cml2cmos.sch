v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS buffer} -200 -700 0 0 0.4 0.4 {}
T {The enable passes two flip-flops on cp before the gating latch D. A single} -200 -650 0 0 0.2 0.2 {}
T {flip-flop was left half-switched by the short first cycle after wake-up and} -200 -630 0 0 0.2 0.2 {}
T {clipped the next output pulse.} -200 -610 0 0 0.2 0.2 {}
T {The input inverters and their followers are low-Vt because standard devices} -200 -590 0 0 0.2 0.2 {}
T {at ss, 1.71 V, -40 C carry only a few uA at the trip point.} -200 -570 0 0 0.2 0.2 {}
T {With en low the front end is switched off once the latched enable has fallen,} -200 -550 0 0 0.2 0.2 {}
T {or when the timer RT, CT lapses, because a stopped input never clocks en} -200 -530 0 0 0.2 0.2 {}
T {through. From off until about 1 ns after a wake, latches A and C are held clear} -200 -510 0 0 0.2 0.2 {}
T {and RFP, RFN are shorted, so ap and an start at the trip and the first cycles are whole.} -200 -490 0 0 0.2 0.2 {}
T {estimated wire and plate load} -40 142 0 0 0.15 0.15 {}
T {AC coupling, 128 fF, 10 % loss} 0 -40 0 0 0.15 0.15 {}
T {low Vt, conducts at ss -40 C} 308 28 0 0 0.15 0.15 {}
T {low Vt, gain at 2.4 GHz ss -40 C} 308 128 0 0 0.15 0.15 {}
T {same trip as input stage} 768 28 0 0 0.15 0.15 {}
T {same trip as input stage} 768 128 0 0 0.15 0.15 {}
T {estimated wire load} 600 142 0 0 0.15 0.15 {}
T {estimated wire load} 880 142 0 0 0.15 0.15 {}
T {self-bias, high to spare the divider} 390 362 0 1 0.15 0.15 {}
T {2 um, settles ap in time} 628 362 0 0 0.15 0.15 {}
T {shorts RFP while waking} 448 362 0 0 0.15 0.15 {}
T {estimated wire and plate load} 2400 142 0 1 0.15 0.15 {}
T {AC coupling, 128 fF, 10 % loss} 2360 -40 0 1 0.15 0.15 {}
T {low Vt, conducts at ss -40 C} 2045 28 0 1 0.15 0.15 {}
T {low Vt, gain at 2.4 GHz ss -40 C} 2045 128 0 1 0.15 0.15 {}
T {same trip as input stage} 1585 28 0 1 0.15 0.15 {}
T {same trip as input stage} 1585 128 0 1 0.15 0.15 {}
T {estimated wire load} 1760 142 0 1 0.15 0.15 {}
T {estimated wire load} 1480 142 0 1 0.15 0.15 {}
T {self-bias, high to spare the divider} 1970 362 0 0 0.15 0.15 {}
T {2 um, settles an in time} 1732 362 0 1 0.15 0.15 {}
T {shorts RFN while waking} 1912 362 0 1 0.15 0.15 {}
T {header, 75 mV drop at tt} 1188 -132 0 0 0.15 0.15 {}
T {footer, 35 mV drop at tt} 1188 258 0 0 0.15 0.15 {}
T {parks cp low when off} 408 -12 0 0 0.15 0.15 {}
T {parks cn high when off} 1870 2 0 1 0.15 0.15 {}
T {weak, averages both paths} 1028 28 0 0 0.15 0.15 {}
T {weak, averages both paths} 1028 128 0 0 0.15 0.15 {}
T {weak, averages both paths} 1325 28 0 1 0.15 0.15 {}
T {weak, averages both paths} 1325 128 0 1 0.15 0.15 {}
T {fast enough at ss -40 C} 228 788 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 228 868 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 228 948 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 228 1028 0 0 0.15 0.15 {}
T {drives two gates} 548 868 0 0 0.15 0.15 {}
T {drives two gates} 548 948 0 0 0.15 0.15 {}
T {weak feedback, long channel} 565 1228 0 1 0.15 0.15 {}
T {weak feedback, long channel} 565 1308 0 1 0.15 0.15 {}
T {weak feedback, long channel} 565 1388 0 1 0.15 0.15 {}
T {weak feedback, long channel} 565 1468 0 1 0.15 0.15 {}
T {fast enough at ss -40 C} 868 788 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 868 868 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 868 948 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 868 1028 0 0 0.15 0.15 {}
T {drives two gates} 1188 868 0 0 0.15 0.15 {}
T {drives two gates} 1188 948 0 0 0.15 0.15 {}
T {weak feedback, long channel} 1205 1228 0 1 0.15 0.15 {}
T {weak feedback, long channel} 1205 1308 0 1 0.15 0.15 {}
T {weak feedback, long channel} 1205 1388 0 1 0.15 0.15 {}
T {weak feedback, long channel} 1205 1468 0 1 0.15 0.15 {}
T {fast enough at ss -40 C} 1508 788 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 1508 868 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 1508 948 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 1508 1028 0 0 0.15 0.15 {}
T {drives two gates} 1828 868 0 0 0.15 0.15 {}
T {drives two gates} 1828 948 0 0 0.15 0.15 {}
T {weak feedback, long channel} 1845 1228 0 1 0.15 0.15 {}
T {weak feedback, long channel} 1845 1308 0 1 0.15 0.15 {}
T {weak feedback, long channel} 1845 1388 0 1 0.15 0.15 {}
T {weak feedback, long channel} 1845 1468 0 1 0.15 0.15 {}
T {fast enough at ss -40 C} 2148 788 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 2148 868 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 2148 948 0 0 0.15 0.15 {}
T {fast enough at ss -40 C} 2148 1028 0 0 0.15 0.15 {}
T {drives two gates} 2468 868 0 0 0.15 0.15 {}
T {drives two gates} 2468 948 0 0 0.15 0.15 {}
T {weak feedback, long channel} 2485 1228 0 1 0.15 0.15 {}
T {weak feedback, long channel} 2485 1308 0 1 0.15 0.15 {}
T {weak feedback, long channel} 2485 1388 0 1 0.15 0.15 {}
T {weak feedback, long channel} 2485 1468 0 1 0.15 0.15 {}
T {clears latch A on wake,} 388 828 0 0 0.15 0.15 {}
T {beats its keeper} 388 837 0 0 0.15 0.15 {}
T {clears latch C on wake,} 1668 828 0 0 0.15 0.15 {}
T {beats its keeper} 1668 837 0 0 0.15 0.15 {}
T {NAND, sized for equal edges} 2788 868 0 0 0.15 0.15 {}
T {NAND stack, sized for equal edges} 2788 948 0 0 0.15 0.15 {}
T {NAND stack, sized for equal edges} 2788 1028 0 0 0.15 0.15 {}
T {NAND, enable side} 2948 868 0 0 0.15 0.15 {}
T {estimated wire load} 3020 972 0 0 0.15 0.15 {}
T {drives 20 fF at 2.4 GHz} 3128 868 0 0 0.15 0.15 {}
T {drives 20 fF at 2.4 GHz} 3128 948 0 0 0.15 0.15 {}
T {matches NAND load on cp} 2828 1308 0 0 0.15 0.15 {}
T {matches NAND load on cp} 2828 1388 0 0 0.15 0.15 {}
T {minimum inverter} 2808 48 0 0 0.15 0.15 {}
T {minimum inverter} 2808 128 0 0 0.15 0.15 {}
T {rearms the timer in 1.1 ns at ss} 3048 -32 0 0 0.15 0.15 {}
T {timer, 4.1 to 6.8 ns with CT} 3055 118 0 0 0.15 0.15 {}
T {minimum, RT sets the current} 3048 208 0 0 0.15 0.15 {}
T {timer capacitor} 3240 92 0 0 0.15 0.15 {}
T {minimum, slow input} 3388 48 0 0 0.15 0.15 {}
T {minimum, slow input} 3388 128 0 0 0.15 0.15 {}
T {minimum inverter} 3588 48 0 0 0.15 0.15 {}
T {minimum inverter} 3588 128 0 0 0.15 0.15 {}
T {off unless en, or enl while armed} 3788 -32 0 0 0.15 0.15 {}
T {AOI, parallel to MPS4} 3788 68 0 0 0.15 0.15 {}
T {AOI, in series with MNS4} 3788 168 0 0 0.15 0.15 {}
T {AOI, in series with MNS2} 3788 248 0 0 0.15 0.15 {}
T {AOI, parallel to MPS2} 3988 68 0 0 0.15 0.15 {}
T {AOI, holds off low while en is high} 3988 168 0 0 0.15 0.15 {}
T {minimum inverter} 4188 68 0 0 0.15 0.15 {}
T {minimum inverter} 4188 168 0 0 0.15 0.15 {}
T {minimum, waking rises at once} 4388 68 0 0 0.15 0.15 {}
T {long, waking falls 0.7 to 1.5 ns after on} 4388 168 0 0 0.15 0.15 {}
T {minimum, slow input} 4628 68 0 0 0.15 0.15 {}
T {minimum, slow input} 4628 168 0 0 0.15 0.15 {}
T {Input stage, inp side} -120 -330 0 0 0.3 0.3 {}
T {Header, footer, cross-coupled pairs} 920 -330 0 0 0.3 0.3 {}
T {Input stage, inn side} 1600 -330 0 0 0.3 0.3 {}
T {Enable latch A} 140 665 0 0 0.3 0.3 {}
T {Enable latch B} 780 665 0 0 0.3 0.3 {}
T {Enable latch C} 1420 665 0 0 0.3 0.3 {}
T {Gating latch D} 2060 665 0 0 0.3 0.3 {}
T {Output gate} 2660 665 0 0 0.3 0.3 {}
T {Load on cn} 2860 1220 0 0 0.3 0.3 {}
T {Standby timer} 2700 -215 0 0 0.3 0.3 {}
T {Standby gate} 3660 -215 0 0 0.3 0.3 {}
T {Wake delay} 4360 -215 0 0 0.3 0.3 {}
N -120 50 10 50 {lab=inp}
N -60 50 -60 80 {lab=inp}
N 70 50 240 50 {lab=#net1}
N 240 0 260 0 {lab=#net1}
N 240 0 240 250 {lab=#net1}
N 240 100 260 100 {lab=#net1}
N 300 30 300 70 {lab=#net2}
N 300 50 700 50 {lab=#net2}
N 300 -130 300 -30 {lab=#net3}
N 300 130 300 200 {lab=#net4}
N 760 -30 760 0 {lab=vdd}
N 760 100 760 130 {lab=vss}
N 700 0 720 0 {lab=#net2}
N 700 0 700 100 {lab=#net2}
N 700 100 720 100 {lab=#net2}
N 760 30 760 70 {lab=#net5}
N 760 50 960 50 {lab=#net5}
N 580 50 580 80 {lab=#net2}
N 860 50 860 80 {lab=#net5}
N 240 250 620 250 {lab=#net1}
N 280 250 280 270 {lab=#net1}
N 440 250 440 270 {lab=#net1}
N 620 250 620 270 {lab=#net1}
N 280 330 280 350 {lab=#net2}
N 280 350 700 350 {lab=#net2}
N 440 330 440 350 {lab=#net2}
N 620 330 620 350 {lab=#net2}
N 700 100 700 350 {lab=#net2}
N 400 300 400 420 {lab=#net6}
N 580 300 580 440 {lab=#net7}
N 2350 50 2480 50 {lab=inn}
N 2420 50 2420 80 {lab=inn}
N 2120 50 2290 50 {lab=#net8}
N 2100 0 2120 0 {lab=#net8}
N 2120 0 2120 250 {lab=#net8}
N 2100 100 2120 100 {lab=#net8}
N 2060 30 2060 70 {lab=#net9}
N 1660 50 2060 50 {lab=#net9}
N 2060 -130 2060 -30 {lab=#net3}
N 2060 130 2060 200 {lab=#net4}
N 1600 -30 1600 0 {lab=vdd}
N 1600 100 1600 130 {lab=vss}
N 1640 0 1660 0 {lab=#net9}
N 1660 0 1660 100 {lab=#net9}
N 1640 100 1660 100 {lab=#net9}
N 1600 30 1600 70 {lab=#net10}
N 1400 50 1600 50 {lab=#net10}
N 1780 50 1780 80 {lab=#net9}
N 1500 50 1500 80 {lab=#net10}
N 1740 250 2120 250 {lab=#net8}
N 2080 250 2080 270 {lab=#net8}
N 1920 250 1920 270 {lab=#net8}
N 1740 250 1740 270 {lab=#net8}
N 2080 330 2080 350 {lab=#net9}
N 1660 350 2080 350 {lab=#net9}
N 1920 330 1920 350 {lab=#net9}
N 1740 330 1740 350 {lab=#net9}
N 1660 100 1660 350 {lab=#net9}
N 1960 300 1960 420 {lab=#net6}
N 1780 300 1780 440 {lab=#net7}
N 300 -130 1180 -130 {lab=#net3}
N 1180 -130 2060 -130 {lab=#net3}
N 300 200 1180 200 {lab=#net4}
N 1180 200 2060 200 {lab=#net4}
N 1180 -190 1180 -160 {lab=vdd}
N 1180 230 1180 260 {lab=vss}
N 1120 -160 1140 -160 {lab=off}
N 1120 -260 1120 -160 {lab=off}
N 1120 230 1140 230 {lab=#net11}
N 1120 230 1120 480 {lab=#net11}
N 400 -70 400 -40 {lab=vdd}
N 400 -10 400 50 {lab=#net2}
N 340 -40 360 -40 {lab=#net11}
N 340 -240 340 -40 {lab=#net11}
N 1880 -70 1880 -40 {lab=vss}
N 1880 -10 1880 50 {lab=#net9}
N 1920 -40 1940 -40 {lab=off}
N 1940 -260 1940 -40 {lab=off}
N 1020 -30 1020 0 {lab=vdd}
N 1020 100 1020 130 {lab=vss}
N 1020 30 1020 70 {lab=#net10}
N 960 0 980 0 {lab=#net5}
N 960 0 960 100 {lab=#net5}
N 960 100 980 100 {lab=#net5}
N 1340 -30 1340 0 {lab=vdd}
N 1340 100 1340 130 {lab=vss}
N 1340 30 1340 70 {lab=#net5}
N 1380 0 1400 0 {lab=#net10}
N 1400 0 1400 100 {lab=#net10}
N 1380 100 1400 100 {lab=#net10}
N 1020 60 1400 60 {lab=#net10}
N 960 40 1340 40 {lab=#net5}
N 220 730 220 760 {lab=vdd}
N 220 1000 220 1030 {lab=vss}
N 220 790 220 810 {lab=#net12}
N 220 870 220 890 {lab=#net13}
N 220 950 220 970 {lab=#net14}
N 160 700 160 1000 {lab=en}
N 160 1000 180 1000 {lab=en}
N 160 760 180 760 {lab=en}
N 120 840 180 840 {lab=#net10}
N 120 840 120 1100 {lab=#net10}
N 140 920 180 920 {lab=#net5}
N 140 920 140 1080 {lab=#net5}
N 220 880 480 880 {lab=#net13}
N 540 810 540 840 {lab=vdd}
N 540 920 540 950 {lab=vss}
N 540 870 540 890 {lab=#net15}
N 480 840 500 840 {lab=#net13}
N 480 840 480 1320 {lab=#net13}
N 480 920 500 920 {lab=#net13}
N 540 880 640 880 {lab=#net15}
N 640 700 640 1440 {lab=#net15}
N 580 1170 580 1200 {lab=vdd}
N 580 1440 580 1470 {lab=vss}
N 580 1230 580 1250 {lab=#net16}
N 580 1310 580 1330 {lab=#net13}
N 580 1390 580 1410 {lab=#net17}
N 620 1200 640 1200 {lab=#net15}
N 620 1440 640 1440 {lab=#net15}
N 620 1280 660 1280 {lab=#net5}
N 660 1080 660 1280 {lab=#net5}
N 620 1360 680 1360 {lab=#net10}
N 680 1100 680 1360 {lab=#net10}
N 480 1320 580 1320 {lab=#net13}
N 640 700 800 700 {lab=#net15}
N 860 730 860 760 {lab=vdd}
N 860 1000 860 1030 {lab=vss}
N 860 790 860 810 {lab=#net18}
N 860 870 860 890 {lab=#net19}
N 860 950 860 970 {lab=#net20}
N 800 700 800 1000 {lab=#net15}
N 800 1000 820 1000 {lab=#net15}
N 800 760 820 760 {lab=#net15}
N 760 840 820 840 {lab=#net5}
N 760 840 760 1080 {lab=#net5}
N 780 920 820 920 {lab=#net10}
N 780 920 780 1100 {lab=#net10}
N 860 880 1120 880 {lab=#net19}
N 1180 810 1180 840 {lab=vdd}
N 1180 920 1180 950 {lab=vss}
N 1180 870 1180 890 {lab=#net21}
N 1120 840 1140 840 {lab=#net19}
N 1120 840 1120 1320 {lab=#net19}
N 1120 920 1140 920 {lab=#net19}
N 1180 880 1280 880 {lab=#net21}
N 1280 700 1280 1440 {lab=#net21}
N 1220 1170 1220 1200 {lab=vdd}
N 1220 1440 1220 1470 {lab=vss}
N 1220 1230 1220 1250 {lab=#net22}
N 1220 1310 1220 1330 {lab=#net19}
N 1220 1390 1220 1410 {lab=#net23}
N 1260 1200 1280 1200 {lab=#net21}
N 1260 1440 1280 1440 {lab=#net21}
N 1260 1280 1300 1280 {lab=#net10}
N 1300 1100 1300 1280 {lab=#net10}
N 1260 1360 1320 1360 {lab=#net5}
N 1320 1080 1320 1360 {lab=#net5}
N 1120 1320 1220 1320 {lab=#net19}
N 1280 700 1440 700 {lab=#net21}
N 1500 730 1500 760 {lab=vdd}
N 1500 1000 1500 1030 {lab=vss}
N 1500 790 1500 810 {lab=#net24}
N 1500 870 1500 890 {lab=#net25}
N 1500 950 1500 970 {lab=#net26}
N 1440 700 1440 1000 {lab=#net21}
N 1440 1000 1460 1000 {lab=#net21}
N 1440 760 1460 760 {lab=#net21}
N 1400 840 1460 840 {lab=#net10}
N 1400 840 1400 1100 {lab=#net10}
N 1420 920 1460 920 {lab=#net5}
N 1420 920 1420 1080 {lab=#net5}
N 1500 880 1760 880 {lab=#net25}
N 1820 810 1820 840 {lab=vdd}
N 1820 920 1820 950 {lab=vss}
N 1820 870 1820 890 {lab=#net27}
N 1760 840 1780 840 {lab=#net25}
N 1760 840 1760 1320 {lab=#net25}
N 1760 920 1780 920 {lab=#net25}
N 1820 880 1920 880 {lab=#net27}
N 1920 700 1920 1440 {lab=#net27}
N 1860 1170 1860 1200 {lab=vdd}
N 1860 1440 1860 1470 {lab=vss}
N 1860 1230 1860 1250 {lab=#net28}
N 1860 1310 1860 1330 {lab=#net25}
N 1860 1390 1860 1410 {lab=#net29}
N 1900 1200 1920 1200 {lab=#net27}
N 1900 1440 1920 1440 {lab=#net27}
N 1900 1280 1940 1280 {lab=#net5}
N 1940 1080 1940 1280 {lab=#net5}
N 1900 1360 1960 1360 {lab=#net10}
N 1960 1100 1960 1360 {lab=#net10}
N 1760 1320 1860 1320 {lab=#net25}
N 1920 700 2080 700 {lab=#net27}
N 2140 730 2140 760 {lab=vdd}
N 2140 1000 2140 1030 {lab=vss}
N 2140 790 2140 810 {lab=#net30}
N 2140 870 2140 890 {lab=#net31}
N 2140 950 2140 970 {lab=#net32}
N 2080 700 2080 1000 {lab=#net27}
N 2080 1000 2100 1000 {lab=#net27}
N 2080 760 2100 760 {lab=#net27}
N 2040 840 2100 840 {lab=#net5}
N 2040 840 2040 1080 {lab=#net5}
N 2060 920 2100 920 {lab=#net10}
N 2060 920 2060 1100 {lab=#net10}
N 2140 880 2400 880 {lab=#net31}
N 2460 810 2460 840 {lab=vdd}
N 2460 920 2460 950 {lab=vss}
N 2460 870 2460 890 {lab=enl}
N 2400 840 2420 840 {lab=#net31}
N 2400 840 2400 1320 {lab=#net31}
N 2400 920 2420 920 {lab=#net31}
N 2460 880 2560 880 {lab=enl}
N 2560 700 2560 1440 {lab=enl}
N 2500 1170 2500 1200 {lab=vdd}
N 2500 1440 2500 1470 {lab=vss}
N 2500 1230 2500 1250 {lab=#net33}
N 2500 1310 2500 1330 {lab=#net31}
N 2500 1390 2500 1410 {lab=#net34}
N 2540 1200 2560 1200 {lab=enl}
N 2540 1440 2560 1440 {lab=enl}
N 2540 1280 2580 1280 {lab=#net10}
N 2580 1100 2580 1280 {lab=#net10}
N 2540 1360 2600 1360 {lab=#net5}
N 2600 1080 2600 1360 {lab=#net5}
N 2400 1320 2500 1320 {lab=#net31}
N 380 770 380 800 {lab=vdd}
N 380 830 380 880 {lab=#net13}
N 320 800 340 800 {lab=#net7}
N 320 440 320 800 {lab=#net7}
N 1660 770 1660 800 {lab=vdd}
N 1660 830 1660 880 {lab=#net25}
N 1600 800 1620 800 {lab=#net7}
N 1600 440 1600 800 {lab=#net7}
N -200 560 2620 560 {lab=en}
N 160 560 160 700 {lab=en}
N 960 100 960 620 {lab=#net5}
N 720 620 960 620 {lab=#net5}
N 720 620 720 1080 {lab=#net5}
N 1400 100 1400 640 {lab=#net10}
N 1360 640 1400 640 {lab=#net10}
N 1360 640 1360 1100 {lab=#net10}
N 140 1080 2720 1080 {lab=#net5}
N 120 1100 2760 1100 {lab=#net10}
N 2780 810 2780 840 {lab=vdd}
N 2780 1000 2780 1030 {lab=vss}
N 2940 810 2940 840 {lab=vdd}
N 2780 870 2780 890 {lab=#net35}
N 2780 950 2780 970 {lab=#net36}
N 2780 880 2940 880 {lab=#net35}
N 2940 870 2940 880 {lab=#net35}
N 2940 880 3060 880 {lab=#net35}
N 2720 840 2740 840 {lab=#net5}
N 2720 840 2720 1080 {lab=#net5}
N 2720 920 2740 920 {lab=#net5}
N 2700 1000 2740 1000 {lab=enl}
N 2700 700 2700 1000 {lab=enl}
N 2880 840 2900 840 {lab=enl}
N 2880 700 2880 840 {lab=enl}
N 3000 880 3000 910 {lab=#net35}
N 3120 810 3120 840 {lab=vdd}
N 3120 920 3120 950 {lab=vss}
N 3120 870 3120 890 {lab=out}
N 3060 840 3080 840 {lab=#net35}
N 3060 840 3060 920 {lab=#net35}
N 3060 920 3080 920 {lab=#net35}
N 3120 880 3220 880 {lab=out}
N 2820 1250 2820 1280 {lab=vdd}
N 2820 1360 2820 1390 {lab=vss}
N 2820 1310 2820 1330 {lab=#net37}
N 2760 1280 2780 1280 {lab=#net10}
N 2760 1280 2760 1360 {lab=#net10}
N 2760 1360 2780 1360 {lab=#net10}
N 2760 1100 2760 1280 {lab=#net10}
N 2800 -10 2800 20 {lab=vdd}
N 2800 100 2800 130 {lab=vss}
N 2800 50 2800 70 {lab=#net38}
N 2740 20 2760 20 {lab=en}
N 2740 20 2740 100 {lab=en}
N 2740 100 2760 100 {lab=en}
N 2620 -160 2620 560 {lab=en}
N 2620 60 2740 60 {lab=en}
N 2800 60 2980 60 {lab=#net38}
N 3040 -90 3040 -60 {lab=vdd}
N 3040 180 3040 210 {lab=vss}
N 2980 -60 3000 -60 {lab=#net38}
N 2980 -60 2980 180 {lab=#net38}
N 2980 180 3000 180 {lab=#net38}
N 3040 -30 3040 30 {lab=#net39}
N 3040 90 3040 150 {lab=#net40}
N 3040 0 3220 0 {lab=#net39}
N 3220 0 3220 30 {lab=#net39}
N 3220 0 3320 0 {lab=#net39}
N 3320 0 3320 20 {lab=#net39}
N 3380 -10 3380 20 {lab=vdd}
N 3380 100 3380 130 {lab=vss}
N 3380 50 3380 70 {lab=#net41}
N 3320 20 3340 20 {lab=#net39}
N 3320 20 3320 100 {lab=#net39}
N 3320 100 3340 100 {lab=#net39}
N 3380 60 3520 60 {lab=#net41}
N 3580 -10 3580 20 {lab=vdd}
N 3580 100 3580 130 {lab=vss}
N 3580 50 3580 70 {lab=#net42}
N 3520 20 3540 20 {lab=#net41}
N 3520 20 3520 100 {lab=#net41}
N 3520 100 3540 100 {lab=#net41}
N 3580 60 3680 60 {lab=#net42}
N 3780 -90 3780 -60 {lab=vdd}
N 3780 220 3780 250 {lab=vss}
N 3980 140 3980 170 {lab=vss}
N 3780 -30 3780 10 {lab=#net43}
N 3780 -10 3980 -10 {lab=#net43}
N 3980 -10 3980 10 {lab=#net43}
N 3780 70 3780 110 {lab=off}
N 3780 170 3780 190 {lab=#net44}
N 3980 70 3980 110 {lab=off}
N 3780 90 3980 90 {lab=off}
N 3980 90 4120 90 {lab=off}
N 3720 40 3740 40 {lab=enl}
N 3720 40 3720 700 {lab=enl}
N 3720 140 3740 140 {lab=enl}
N 2880 700 3720 700 {lab=enl}
N 2560 700 2880 700 {lab=enl}
N 3680 -140 3680 220 {lab=#net42}
N 3680 220 3740 220 {lab=#net42}
N 3680 -140 3920 -140 {lab=#net42}
N 3920 -140 3920 40 {lab=#net42}
N 3920 40 3940 40 {lab=#net42}
N 2620 -160 3700 -160 {lab=en}
N 3700 -160 3700 -60 {lab=en}
N 3700 -60 3740 -60 {lab=en}
N 2620 300 3900 300 {lab=en}
N 3900 140 3900 300 {lab=en}
N 3900 140 3940 140 {lab=en}
N 4180 10 4180 40 {lab=vdd}
N 4180 140 4180 170 {lab=vss}
N 4180 70 4180 110 {lab=#net11}
N 4120 40 4140 40 {lab=off}
N 4120 40 4120 140 {lab=off}
N 4120 140 4140 140 {lab=off}
N 4120 -260 4120 40 {lab=off}
N 1120 -260 4120 -260 {lab=off}
N 4380 10 4380 40 {lab=vdd}
N 4380 140 4380 170 {lab=vss}
N 4380 70 4380 110 {lab=#net6}
N 4320 40 4340 40 {lab=#net11}
N 4320 40 4320 140 {lab=#net11}
N 4320 140 4340 140 {lab=#net11}
N 4180 90 4320 90 {lab=#net11}
N 4320 -240 4320 40 {lab=#net11}
N 340 -240 4320 -240 {lab=#net11}
N 4320 140 4320 480 {lab=#net11}
N 1120 480 4320 480 {lab=#net11}
N 4620 10 4620 40 {lab=vdd}
N 4620 140 4620 170 {lab=vss}
N 4620 70 4620 110 {lab=#net7}
N 4560 40 4580 40 {lab=#net6}
N 4560 40 4560 140 {lab=#net6}
N 4560 140 4580 140 {lab=#net6}
N 4380 90 4560 90 {lab=#net6}
N 4560 140 4560 420 {lab=#net6}
N 400 420 4560 420 {lab=#net6}
N 4620 90 4680 90 {lab=#net7}
N 4680 90 4680 440 {lab=#net7}
N 320 440 4680 440 {lab=#net7}
C {ipin.sym} -120 50 0 0 {name=p1 lab=inp}
C {ipin.sym} 2480 50 2 0 {name=p2 lab=inn}
C {opin.sym} 3220 880 0 0 {name=p3 lab=out}
C {ipin.sym} -200 560 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -60 140 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 300 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 760 -30 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 760 130 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 580 140 3 0 {name=l6 lab=vss}
C {lab_pin.sym} 860 140 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 300 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 2420 140 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2060 100 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1600 -30 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1600 130 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 1780 140 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 1500 140 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 2100 300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1740 300 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1180 -190 1 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 260 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 400 -70 1 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1880 -70 1 0 {name=l24 lab=vss}
C {lab_pin.sym} 1020 -30 1 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 130 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 1340 -30 1 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 130 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 220 730 1 0 {name=l29 lab=vdd}
C {lab_pin.sym} 220 840 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 220 920 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 1030 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 540 810 1 0 {name=l33 lab=vdd}
C {lab_pin.sym} 540 950 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 1170 1 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 1280 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 580 1360 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 580 1470 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 860 730 1 0 {name=l39 lab=vdd}
C {lab_pin.sym} 860 840 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 860 920 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 860 1030 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 1180 810 1 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 950 3 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 1170 1 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 1280 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 1360 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 1470 3 0 {name=l48 lab=vss}
C {lab_pin.sym} 1500 730 1 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1500 840 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1500 920 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1500 1030 3 0 {name=l52 lab=vss}
C {lab_pin.sym} 1820 810 1 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 950 3 0 {name=l54 lab=vss}
C {lab_pin.sym} 1860 1170 1 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1860 1280 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1860 1360 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1860 1470 3 0 {name=l58 lab=vss}
C {lab_pin.sym} 2140 730 1 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2140 840 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2140 920 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2140 1030 3 0 {name=l62 lab=vss}
C {lab_pin.sym} 2460 810 1 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2460 950 3 0 {name=l64 lab=vss}
C {lab_pin.sym} 2500 1170 1 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2500 1280 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2500 1360 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2500 1470 3 0 {name=l68 lab=vss}
C {lab_pin.sym} 380 770 1 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1660 770 1 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2780 810 1 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2780 920 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2780 1030 3 0 {name=l73 lab=vss}
C {lab_pin.sym} 2940 810 1 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3000 970 3 0 {name=l75 lab=vss}
C {lab_pin.sym} 3120 810 1 0 {name=l76 lab=vdd}
C {lab_pin.sym} 3120 950 3 0 {name=l77 lab=vss}
C {lab_pin.sym} 2820 1250 1 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2820 1390 3 0 {name=l79 lab=vss}
C {lab_pin.sym} 2800 -10 1 0 {name=l80 lab=vdd}
C {lab_pin.sym} 2800 130 3 0 {name=l81 lab=vss}
C {lab_pin.sym} 3040 -90 1 0 {name=l82 lab=vdd}
C {lab_pin.sym} 3020 60 3 0 {name=l83 lab=vss}
C {lab_pin.sym} 3040 210 3 0 {name=l84 lab=vss}
C {lab_pin.sym} 3220 90 3 0 {name=l85 lab=vss}
C {lab_pin.sym} 3380 -10 1 0 {name=l86 lab=vdd}
C {lab_pin.sym} 3380 130 3 0 {name=l87 lab=vss}
C {lab_pin.sym} 3580 -10 1 0 {name=l88 lab=vdd}
C {lab_pin.sym} 3580 130 3 0 {name=l89 lab=vss}
C {lab_pin.sym} 3780 -90 1 0 {name=l90 lab=vdd}
C {lab_pin.sym} 3780 40 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3780 140 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 3780 250 3 0 {name=l93 lab=vss}
C {lab_pin.sym} 3980 40 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3980 170 3 0 {name=l95 lab=vss}
C {lab_pin.sym} 4180 10 1 0 {name=l96 lab=vdd}
C {lab_pin.sym} 4180 170 3 0 {name=l97 lab=vss}
C {lab_wire.sym} 4120 -260 0 1 {name=l98 lab=off}
C {lab_wire.sym} 3720 700 0 1 {name=l99 lab=enl}
C {lab_pin.sym} 4380 10 1 0 {name=l100 lab=vdd}
C {lab_pin.sym} 4380 170 3 0 {name=l101 lab=vss}
C {lab_pin.sym} 4620 10 1 0 {name=l102 lab=vdd}
C {lab_pin.sym} 4620 170 3 0 {name=l103 lab=vss}
C {capa.sym} -60 110 0 0 {name=CWP1 m=1 value=2f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 50 1 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 0 {name=MP1P W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 100 0 0 {name=MN1P W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 0 0 0 {name=MP2P W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=MN2P W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 580 110 0 0 {name=CWP2 m=1 value=2f}
C {capa.sym} 860 110 0 0 {name=CWP3 m=1 value=2f}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 300 0 0 {name=RFP L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MNBP W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 2 1 {name=MPBP W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 2420 110 0 1 {name=CWN1 m=1 value=2f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 50 3 1 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 1 {name=MP1N W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 100 0 1 {name=MN1N W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 0 0 1 {name=MP2N W=4.0 L=0.35 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 100 0 1 {name=MN2N W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 1780 110 0 1 {name=CWN2 m=1 value=2f}
C {capa.sym} 1500 110 0 1 {name=CWN3 m=1 value=2f}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 300 0 1 {name=RFN L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1940 300 0 1 {name=MNBN W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 2 0 {name=MPBN W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -160 0 0 {name=MH W=10.0 L=0.15 nf=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 230 0 0 {name=MF W=5.0 L=0.15 nf=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -40 0 0 {name=MPU W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 2 0 {name=MNL W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPXP W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNXP W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 1 {name=MPXN W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 1 {name=MNXN W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=MPA1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MPA2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MNA2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNA1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=MPA3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 920 0 0 {name=MNA3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 1 {name=MPA4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 1 {name=MPA5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1360 0 1 {name=MNA5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 1 {name=MNA4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 760 0 0 {name=MPB1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MPB2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 920 0 0 {name=MNB2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 0 {name=MNB1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 840 0 0 {name=MPB3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 920 0 0 {name=MNB3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 1 {name=MPB4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1280 0 1 {name=MPB5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1360 0 1 {name=MNB5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1440 0 1 {name=MNB4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 760 0 0 {name=MPC1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 840 0 0 {name=MPC2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 920 0 0 {name=MNC2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1000 0 0 {name=MNC1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 840 0 0 {name=MPC3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 920 0 0 {name=MNC3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1200 0 1 {name=MPC4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1280 0 1 {name=MPC5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1360 0 1 {name=MNC5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1440 0 1 {name=MNC4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 760 0 0 {name=MPD1 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 840 0 0 {name=MPD2 W=1.2 L=0.15 nf=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 920 0 0 {name=MND2 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1000 0 0 {name=MND1 W=0.6 L=0.15 nf=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2440 840 0 0 {name=MPD3 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 920 0 0 {name=MND3 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1200 0 1 {name=MPD4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1280 0 1 {name=MPD5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1360 0 1 {name=MND5 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1440 0 1 {name=MND4 W=0.42 L=0.3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=MPR1 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 800 0 0 {name=MPR2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 840 0 0 {name=MPG1 W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 920 0 0 {name=MNG1 W=1.7 L=0.15 nf=1 ad=0.493 pd=3.98 as=0.493 ps=3.98 nrd=0.170588 nrs=0.170588 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1000 0 0 {name=MNG2 W=1.7 L=0.15 nf=1 ad=0.493 pd=3.98 as=0.493 ps=3.98 nrd=0.170588 nrs=0.170588 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2920 840 0 0 {name=MPG2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 3000 940 0 0 {name=CW4 m=1 value=2f}
C {sky130_fd_pr/pfet_01v8.sym} 3100 840 0 0 {name=MPO W=4.0 L=0.15 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 920 0 0 {name=MNO W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1280 0 0 {name=MPD W=2.0 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1360 0 0 {name=MND W=1.7 L=0.15 nf=1 ad=0.493 pd=3.98 as=0.493 ps=3.98 nrd=0.170588 nrs=0.170588 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 20 0 0 {name=MPT1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 100 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -60 0 0 {name=MPT2 W=1.0 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3040 60 0 0 {name=RT L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3020 180 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 60 0 0 {name=CT model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3360 20 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 100 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3560 20 0 0 {name=MPT4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3560 100 0 0 {name=MNT4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -60 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3760 40 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 140 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 220 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3960 40 0 0 {name=MPS4 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3960 140 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4160 40 0 0 {name=MPS3 W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 140 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4360 40 0 0 {name=MPK1 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 140 0 0 {name=MNK1 W=0.42 L=3 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4600 40 0 0 {name=MPK2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 140 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
