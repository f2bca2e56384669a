Feedback chain at both bank ends
.include spice/coil.spice
.include spice/vco.spice

* trim code and the two bank ends, set by the blocks bench from its trim and tuning runs
.param band=31 vctrl=0.4 trim=4
.param low_band=31 low_vctrl=0.4 high_band=0 high_vctrl=1.3
.csparam end_low_band = low_band
.csparam end_low_vctrl = low_vctrl
.csparam end_high_band = high_band
.csparam end_high_vctrl = high_vctrl

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vctrl}
vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})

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

xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias_vco en vdd 0 vco
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xbufout d2p d2n clk_out en vdd 0 cml2cmos
xbuffb d2p d2n fbclk en vdd 0 cml2cmos
xdiv16 fbclk rst_n fb q4 q8 vdd 0 tspc_div16
cout clk_out 0 20f
cfb fb 0 10f
xamp outp outn vpk en vdd 0 amp_detect

* start-up kick
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(d2p) v(d2n) v(fb)

* run the chain at the two bank ends
alterparam band = $&const.end_low_band
alterparam vctrl = $&const.end_low_vctrl
reset
tran 5p 48n 0 5p
wrdata chain_low.txt v(outp) v(outn) v(d2p) v(d2n) v(fb)
setplot const
destroy all

alterparam band = $&const.end_high_band
alterparam vctrl = $&const.end_high_vctrl
reset
tran 5p 48n 0 5p
wrdata chain_high.txt v(outp) v(outn) v(d2p) v(d2n) v(fb)
let chain_end_s = time[length(time) - 1]
echo chain_end_s = $&chain_end_s
.endc
.end
