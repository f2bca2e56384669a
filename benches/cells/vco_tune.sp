VCO tuning at one band, read twice 50 ns apart
.include spice/coil.spice
.include spice/vco.spice

.param band=13 vc=0.85 trim=4

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias_vco en vdd 0 vco

* next stages: divide-by-two with its bias, amplitude detector, buffer inputs as 10 fF a side
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xamp outp outn vpk en vdd 0 amp_detect
cbufp d2p 0 10f
cbufn d2n 0 10f

* start-up kick
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

.option method=trap

* schedule
* The blocks bench replaces everything below with band and vctrl steps of its own.
vctl vctrl 0 {vc}
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

.control
set num_threads=1
tran 5p 80n 0 5p
let vd = v(outp) - v(outn)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when vd=0 rise=1 td=20n
meas tran t2 when vd=0 rise=21 td=20n
meas tran t3 when vd=0 rise=1 td=70n
meas tran t4 when vd=0 rise=21 td=70n
if t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0
  echo "a frequency reading failed"
  quit 1
end
let f_early_ghz = 20 / (t2 - t1) / 1e9
let f_late_ghz = 20 / (t4 - t3) / 1e9
let settle_ppm = abs(f_late_ghz - f_early_ghz) / f_early_ghz * 1e6
echo "f_early_ghz = $&f_early_ghz"
echo "f_late_ghz = $&f_late_ghz"
echo "settle_ppm = $&settle_ppm"
.endc
.end
