Divide-by-two, buffer and divide-by-16 edges
* The tank drives the divide-by-two as a sinusoid of the trimmed amplitude at the tank's
* common mode, and both buffers and the divide-by-16 run as in the product. The edge jitter
* bench reads the output buffer's rising edges and the divide-by-16's.

.param fin=4e9 vcm=0.53 apk=0.45 idiv=50u

vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 {vdd}

* divider bias as the bias block gives it, read by the bench from edge_bias.sp
iidiv vdd ibias_div {idiv}

* tank, 25 Ohm a side, at the common mode and amplitude of the jitter bench's oscillator run
vtankp tankp 0 sin({vcm} {apk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {apk} {fin} 0 0 180)
rtankp tankp outp 25
rtankn tankn outn 25

xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xbufout d2p d2n clk_out en vdd 0 cml2cmos
xbuffb d2p d2n fbclk en vdd 0 cml2cmos
xdiv16 fbclk rst_n fb q4 q8 vdd 0 tspc_div16
cout clk_out 0 20f
cfb fb 0 10f

* noise
