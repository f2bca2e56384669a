Amplitude trim search at one band
.include spice/coil.spice
.include spice/vco.spice

* band nearest 4.00 GHz at vmid, set by the blocks bench from its tuning table
.param band=13 vctrl=0.85 trim=0 table=0 hold=0
.csparam supply = vdd
.csparam table = {table}
.csparam hold = {hold}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vctrl}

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

* buffer inputs as 10 fF a side, as in the tuning bench
* The buffers and the divide-by-16 double the cost of a time step and do not move the amplitude.
cbufp d2p 0 10f
cbufn d2n 0 10f

* amplitude path: detector, comparator against vref, logic input as load
xamp outp outn vpk en vdd 0 amp_detect
xcomp vpk vref clk amp_high en vdd 0 comp
camp amp_high 0 5f

* 62.5 MHz logic clock through a kit inverter, rising at 8 ns + k 16 ns
vck ckin 0 pulse({vdd} 0 8n 30p 30p 7.97n 16n)
rck ckin ckdrive 200
xck ckdrive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* start-up kick
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

.option method=trap

.control
set num_threads=1
save v(outp) v(outn) v(vpk) v(vref) v(amp_high)

* amplitude and comparator decision of every code, for the loop model's trim table
if table > 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam trim = $code
    reset
    tran 5p 41n 0 5p
    let vdiff = v(outp) - v(outn)
    let decision = -1
    meas tran decision find v(amp_high) at=41n
    meas tran vd_high max vdiff from=30n to=40n
    meas tran vd_low min vdiff from=30n to=40n
    if decision < -0.5
      echo Error: the trim table read no decision
      quit
    end
    let amplitude = (vd_high - vd_low) / 2
    echo trim_{$code}_amplitude_v = $&amplitude
    echo trim_{$code}_amp_high = $&decision
    destroy all
  end
  quit
end

* amplitude of one held code
if hold > 0
  tran 5p 41n 0 5p
  let vdiff = v(outp) - v(outn)
  meas tran vd_high max vdiff from=30n to=40n
  meas tran vd_low min vdiff from=30n to=40n
  let amplitude = (vd_high - vd_low) / 2
  echo hold_amplitude_v = $&amplitude
  quit
end

* search the trim code at the trim band, highest bit first, as the logic does
* Each step starts the oscillator from rest and reads amp_high after the edge at 40 ns,
* by which vpk has settled. The code kept last is the result, so its run gives the amplitude.
setplot const
let trim_code = 0
let amplitude_v = -1
foreach weight 8 4 2 1
  let trial = const.trim_code + $weight
  alterparam trim = $&trial
  reset
  tran 5p 41n 0 5p
  let vdiff = v(outp) - v(outn)
  * A failed meas keeps the -1 mark; a comparator low can settle nanovolts below 0 V, so the
  * mark is told apart at -0.5 V.
  let decision = -1
  meas tran decision find v(amp_high) at=41n
  meas tran vpk_end find v(vpk) at=40n
  meas tran vref_end find v(vref) at=40n
  meas tran vd_high max vdiff from=30n to=40n
  meas tran vd_low min vdiff from=30n to=40n
  if decision < -0.5
    echo Error: the trim search read no decision
    quit
  end
  let amplitude = (vd_high - vd_low) / 2
  if decision < 0.5 * const.supply
    let const.trim_code = trial
    let const.amplitude_v = amplitude
  end
  echo trim_step_{$weight}_code = $&trial
  echo trim_step_{$weight}_amp_high = $&decision
  echo trim_step_{$weight}_vpk_v = $&vpk_end
  echo trim_step_{$weight}_vref_v = $&vref_end
  echo trim_step_{$weight}_amplitude_v = $&amplitude
  setplot const
  destroy all
end

* run code 0 when the search kept no code, to read its amplitude
if const.amplitude_v < 0
  alterparam trim = 0
  reset
  tran 5p 41n 0 5p
  let vdiff = v(outp) - v(outn)
  meas tran vd_high max vdiff from=30n to=40n
  meas tran vd_low min vdiff from=30n to=40n
  let const.amplitude_v = (vd_high - vd_low) / 2
  setplot const
  destroy all
end
echo trim_code = $&const.trim_code
echo amplitude_v = $&const.amplitude_v
.endc
.end
