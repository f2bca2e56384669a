VCO small-signal start-up gain and tail current over trim
.include spice/coil.spice
.include spice/vco.spice

.param band=0 vc=0.85 trim=0
.param vb1v=1.0 vb2v=1.4 vb3v=1.8

vsup vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vc}
vbias1 vb1 0 {vb1v}
vbias2 vb2 0 {vb2v}
vbias3 vb3 0 {vb3v}

* tail reference as the bias block sinks it, one for each copy of the core
iref ibias_vco 0 dc 50u
irefc cibias 0 dc 50u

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

* whole oscillator, driven across the tank
xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias_vco en vdd 0 vco
cloadp outp 0 15f
cloadn outn 0 15f
itank outn outp dc 0 ac 1

* core alone at the same bias, to split its conductance from the tank
vsupc vddc 0 {vdd}
xcore coutp coutn trim3 trim2 trim1 trim0 cibias en vddc 0 vco_core
icore coutn coutp dc 0 ac 1

.control
set num_threads=1

* tail current at both ends and the middle of the trim range
foreach t 00 06 15
  alterparam trim=$t
  reset
  op
  let itail = -i(vsupc) * 1e3
  echo i_tail_t{$t}_ma = $&itail
end

* start-up gain with the lowest trim across the bank
alterparam trim=0
foreach b 00 08 16 24 31
  alterparam band=$b
  reset
  ac lin 401 3.0e9 5.0e9
  let yfull = 1 / v(outp, outn)
  let ycore = 1 / v(coutp, coutn)
  let gtank = real(yfull - ycore)
  let gcore = real(ycore)
  let im = imag(yfull)
  meas ac fres when im=0 cross=1
  meas ac gtk find gtank at=$&fres
  meas ac gcr find gcore at=$&fres
  let gain = -gcr / gtk
  let fres_ghz = fres / 1e9
  echo f_res_b{$b}_ghz = $&fres_ghz
  echo startup_gain_b{$b} = $&gain
end
.endc
.end
