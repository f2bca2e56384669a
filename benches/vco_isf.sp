VCO phase response to small charge kicks on each tank node
.include spice/coil.spice
.include spice/vco.spice

.param band=15 trim=5 vc=0.85 kick=0

vsup vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vc}
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* code bits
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

* next stages, as in the tuning bench
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xamp outp outn vpk en vdd 0 amp_detect
cbufp d2p 0 10f
cbufn d2n 0 10f

* start-up kick
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

.option method=trap

* kicks
* The jitter bench replaces everything below with its kick schedule and control section.
ikickp 0 outp pwl(0 0 12n 0 12.0005n {kick*10m} 12.002n {kick*10m} 12.0025n 0)
ikickn 0 outn pwl(0 0 14.1n 0 14.1005n {kick*10m} 14.102n {kick*10m} 14.1025n 0)

.control
set num_threads=1
save v(outp) v(outn)
tran 1.25p 16n 0 1.25p
let vd = v(outp) - v(outn)
meas tran plain_edge_s when vd=0 rise=1 td=15.5n
echo "plain_edge_s = $&plain_edge_s"
set plain_edge = $&plain_edge_s
alterparam kick=1
reset
tran 1.25p 16n 0 1.25p
let vd = v(outp) - v(outn)
meas tran kicked_edge_s when vd=0 rise=1 td=15.5n
let shift_s = kicked_edge_s - $plain_edge
echo "kick_shift_s = $&shift_s"
.endc
.end
