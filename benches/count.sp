VCO open-loop frequency at one band and vctrl
.include spice/coil.spice
.include spice/vco.spice

.param band=13 trim=4 vc=0.85 tstart=8n tcount=12n dvdd=0
.param supply={vdd+dvdd}
.csparam tstart={tstart} tstop={tstart+tcount}

* supply with an offset for pushing
vsup vdd 0 {supply}
ven en 0 {supply}
vctl vctrl 0 {vc}
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* code bits
vband4 band4 0 {supply*floor(band/16)}
vband3 band3 0 {supply*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {supply*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {supply*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {supply*(band-2*floor(band/2))}
vtrim3 trim3 0 {supply*floor(trim/8)}
vtrim2 trim2 0 {supply*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {supply*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {supply*(trim-2*floor(trim/2))}

xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias_vco en vdd 0 vco

* next stages
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xamp outp outn vpk en vdd 0 amp_detect
cbufp d2p 0 10f
cbufn d2n 0 10f

* start-up kick
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

.option method=trap

.control
set num_threads=1
save v(outp) v(outn)
tran 5p $&tstop 0 5p
let vd = v(outp) - v(outn)
let first = -1
let last = -1
meas tran first when vd=0 rise=1 td=$&tstart
meas tran last when vd=0 rise=41 td=$&tstart
if first < 0 or last < first
  echo "Error: no oscillation to count"
  quit 1
end
let frequency_hz = 40 / (last - first)
* print keeps the run's ten digits, where echo gives six (10 kHz, 0.5 MHz/V of pushing)
print frequency_hz
.endc
.end
