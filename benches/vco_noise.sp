VCO device noise on the tank nodes at one frozen point of the cycle
.include spice/coil.spice
.include spice/vco.spice

.param band=15 trim=5 vc=0.85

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

* tank nodes held by sources whose currents, turned into voltages, are the noise outputs;
* sp is the current into outp and sn minus the current into outn
vfp outp 0 dc 0.9
vfn outn 0 dc 0.9
hsp sp 0 vfp 1
hsn 0 sn vfn 1

* input of the noise analyses, needed by ngspice and not used
vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k

* holds
* The jitter bench replaces everything below with the holds of the AC-coupled gates at one
* point of the cycle and its noise analyses.
.control
set num_threads=1
op
noise v(sp, sn) vin dec 2 1e4 1e8
print onoise_total
.endc
.end
