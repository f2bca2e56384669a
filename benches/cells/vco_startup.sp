VCO small-signal start-up gain and tail current over trim
.include spice/coil.spice
.include spice/vco.spice

.param band=0 vc=0.85 trim=0

vsup vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vc}

* varactor gate biases and tail references from the bias block, one for each copy of the core
vsupb vddb 0 {vdd}
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vddb 0 bias
xbiasc cbias_cp cbias_div cbias_det cibias cvmid cvref cvlo cvhi cvb1 cvb2 cvb3 en vddb 0 bias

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

* start-up gain at the lowest and the power-up trim codes across the bank
foreach trimcode 00 08
  alterparam trim=$trimcode
  foreach bandcode 00 08 16 24 31
    alterparam band=$bandcode
    reset
    ac lin 401 3.0e9 5.0e9
    let yfull = 1 / v(outp, outn)
    let ycore = 1 / v(coutp, coutn)
    let gtank = real(yfull - ycore)
    let gcore = real(ycore)
    let im = imag(yfull)
    let fres = -1
    meas ac fres when im=0 cross=1
    if fres < 0
      echo "Error: no resonance at band $bandcode trim $trimcode"
      quit 1
    end
    meas ac gtk find gtank at=$&fres
    meas ac gcr find gcore at=$&fres
    let gain = -gcr / gtk
    let fres_ghz = fres / 1e9
    echo f_res_b{$bandcode}_t{$trimcode}_ghz = $&fres_ghz
    echo startup_gain_b{$bandcode}_t{$trimcode} = $&gain
  end
end
.endc
.end
