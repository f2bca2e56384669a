VCO amplitude and common mode of every band at one trim code
.include spice/coil.spice
.include spice/vco.spice

.param band=0 vc=0.85 trim=4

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

* next stages: divide-by-two with its bias, amplitude detector, buffer inputs as 10 fF a side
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
save v(outp) v(outn) v(xvco.xvar.gp3) v(xvco.xbank.sa4)

* The amplitude is within 1.5 % of its 60 ns value 6 ns after the kick.
foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam band=$b
  reset
  tran 5p 10n 0 5p
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  meas tran vdhigh max vd from=6n to=10n
  meas tran vdlow min vd from=6n to=10n
  meas tran vcmavg avg vcm from=6n to=10n
  let amp = (vdhigh - vdlow) / 2
  echo amp_diff_peak_b{$b}_v = $&amp
  echo vcm_tran_b{$b}_v = $&vcmavg

  * oxide stress: top varactor gate against its body (vss), off bank switch drain against its gate (vss)
  meas tran vgate max v(xvco.xvar.gp3) from=6n to=10n
  meas tran vswitch max v(xvco.xbank.sa4) from=6n to=10n
  echo vgate_body_peak_b{$b}_v = $&vgate
  echo bank_switch_peak_b{$b}_v = $&vswitch
  let bands_end_s = time[length(time) - 1]
  echo band_{$b}_end_s = $&bands_end_s
  destroy all
end
.endc
.end
