VCO tuning over every band and the vctrl window
.include spice/coil.spice
.include spice/vco.spice

.param band=0 vc=0.85 trim=4

vsup vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vc}
xbias ibias_cp ibias_div ibias_det vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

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

xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 en vdd 0 vco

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
let fr = vector(96) * 0

foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2
    let vcv = 0.4 + 0.45 * $k
    alterparam band=$b
    alterparam vc=$&vcv
    reset
    tran 4p 22.5n 0 4p

    * count 20 cycles once the gate and bank bias nodes have settled
    let vd = v(outp) - v(outn)
    let tcross1 = 0
    let tcross2 = 1
    meas tran tcross1 when vd=0 rise=1 td=15n
    meas tran tcross2 when vd=0 rise=21 td=15n
    let f = 20 / (tcross2 - tcross1) / 1e9
    if tcross2 > 1e-6
      let f = 0
    end
    let idx = 3 * $b + $k
    let const.fr[$&idx] = f
    echo f_b{$b}_v{$k}_ghz = $&f
  end
end

* The range and overlap figures are formed from these points by the blocks bench.
setplot const
let fbest = 1e3
let mid_band = 0
let b = 0
while b < 32
  let i1 = 3 * b + 1
  if abs(fr[$&i1] - 3.92) < fbest
    let fbest = abs(fr[$&i1] - 3.92)
    let mid_band = b
  end
  let b = b + 1
end
echo mid_band = $&mid_band

* gain of the band nearest 3.92 GHz, 0.1 V steps at the ends and middle of the window
let fg = vector(6) * 0
let vgain = vector(6) * 0
let vgain[0] = 0.4
let vgain[1] = 0.5
let vgain[2] = 0.8
let vgain[3] = 0.9
let vgain[4] = 1.2
let vgain[5] = 1.3
let j = 0
while j < 6
  let vcv = const.vgain[j]
  alterparam band=$&const.mid_band
  alterparam vc=$&vcv
  reset
  tran 4p 22.5n 0 4p
  let vd = v(outp) - v(outn)
  let tcross1 = 0
  let tcross2 = 1
  meas tran tcross1 when vd=0 rise=1 td=15n
  meas tran tcross2 when vd=0 rise=21 td=15n
  let const.fg[const.j] = 20 / (tcross2 - tcross1) / 1e9
  let const.j = const.j + 1
end
setplot const
let kvco_low_mhz_per_v = (fg[1] - fg[0]) / 0.1 * 1e3
let kvco_mid_mhz_per_v = (fg[3] - fg[2]) / 0.1 * 1e3
let kvco_high_mhz_per_v = (fg[5] - fg[4]) / 0.1 * 1e3
echo kvco_low_mhz_per_v = $&kvco_low_mhz_per_v
echo kvco_mid_mhz_per_v = $&kvco_mid_mhz_per_v
echo kvco_high_mhz_per_v = $&kvco_high_mhz_per_v
rusage totaltime
.endc
.end
