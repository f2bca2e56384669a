VCO gate oxide stress at the bank and window ends
.include spice/coil.spice
.include spice/vco.spice

.param band=0 trim=4 vc=0.85

vsup vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vc}
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* bit levels from the codes
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias_vco en vdd 0 vco

* next stages
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xamp outp outn vpk en vdd 0 amp_detect
cbufp d2p 0 10f
cbufn d2n 0 10f

ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* window ends from the bias block
op
* Shell variables outlive the operating point's plot, which each tran replaces.
let lo = v(vlo)
let hi = v(vhi)
echo "vlo_v = $&lo"
echo "vhi_v = $&hi"
set vlo_value = "$&lo"
set vhi_value = "$&hi"

* window low end
alterparam vc = $vlo_value
reset
save v(outp) v(outn) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4) v(xvco.xvar.gp1) v(xvco.xvar.gn1) v(xvco.xvar.gp2) v(xvco.xvar.gn2) v(xvco.xvar.gp3) v(xvco.xvar.gn3) v(xvco.xbank.sa0) v(xvco.xbank.sb0) v(xvco.xbank.sa1) v(xvco.xbank.sb1) v(xvco.xbank.sa2) v(xvco.xbank.sb2) v(xvco.xbank.sa3) v(xvco.xbank.sb3) v(xvco.xbank.sa4) v(xvco.xbank.sb4) v(xvco.xcore.gp1) v(xvco.xcore.gp2) v(xvco.xcore.top)
tran 5p 25n 0 5p
wrdata oxide_lo.txt v(outp) v(outn) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4) v(xvco.xvar.gp1) v(xvco.xvar.gn1) v(xvco.xvar.gp2) v(xvco.xvar.gn2) v(xvco.xvar.gp3) v(xvco.xvar.gn3) v(xvco.xbank.sa0) v(xvco.xbank.sb0) v(xvco.xbank.sa1) v(xvco.xbank.sb1) v(xvco.xbank.sa2) v(xvco.xbank.sb2) v(xvco.xbank.sa3) v(xvco.xbank.sb3) v(xvco.xbank.sa4) v(xvco.xbank.sb4) v(xvco.xcore.gp1) v(xvco.xcore.gp2) v(xvco.xcore.top)
let oxide_lo_end_s = time[length(time) - 1]
echo oxide_lo_end_s = $&oxide_lo_end_s

* window high end
alterparam vc = $vhi_value
reset
save v(outp) v(outn) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4) v(xvco.xvar.gp1) v(xvco.xvar.gn1) v(xvco.xvar.gp2) v(xvco.xvar.gn2) v(xvco.xvar.gp3) v(xvco.xvar.gn3) v(xvco.xbank.sa0) v(xvco.xbank.sb0) v(xvco.xbank.sa1) v(xvco.xbank.sb1) v(xvco.xbank.sa2) v(xvco.xbank.sb2) v(xvco.xbank.sa3) v(xvco.xbank.sb3) v(xvco.xbank.sa4) v(xvco.xbank.sb4) v(xvco.xcore.gp1) v(xvco.xcore.gp2) v(xvco.xcore.top)
tran 5p 25n 0 5p
wrdata oxide_hi.txt v(outp) v(outn) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4) v(xvco.xvar.gp1) v(xvco.xvar.gn1) v(xvco.xvar.gp2) v(xvco.xvar.gn2) v(xvco.xvar.gp3) v(xvco.xvar.gn3) v(xvco.xbank.sa0) v(xvco.xbank.sb0) v(xvco.xbank.sa1) v(xvco.xbank.sb1) v(xvco.xbank.sa2) v(xvco.xbank.sb2) v(xvco.xbank.sa3) v(xvco.xbank.sb3) v(xvco.xbank.sa4) v(xvco.xbank.sb4) v(xvco.xcore.gp1) v(xvco.xcore.gp2) v(xvco.xcore.top)
let oxide_hi_end_s = time[length(time) - 1]
echo oxide_hi_end_s = $&oxide_hi_end_s
.endc
.end
