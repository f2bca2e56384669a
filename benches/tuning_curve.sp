VCO tuning curve of one band, settled readings
.include spice/coil.spice
.include spice/vco.spice

.param band=13 trim=4 vc=0.85 kick=1m tread=50n tlater=100n drift=1 only=-1
* first reading 50 ns after start, where the coupled gates have settled to within 0.02 %, the second 50 ns after it
* only runs one point, each point starting from reset, so that the points may run apart
.csparam tread={tread} tlater={tlater} tstop={tlater+6n} drift={drift} only={only}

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

* next stages
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xamp outp outn vpk en vdd 0 amp_detect
cbufp d2p 0 10f
cbufn d2n 0 10f

* start-up kick
ikick outp outn pulse(0 {kick} 0 20p 20p 100p 1)

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vmid)

* vctrl window from the bias block
op
let vmid_v = v(vmid)
echo vmid_v = $&vmid_v
setplot const
let vmid_v = op1.vmid_v

* vmid first, from a small kick for the start-up time, then the curve, then drift
let points = vector(9)
let points[0] = vmid_v
let points[1] = 0.30
let points[2] = 0.54
let points[3] = 0.78
let points[4] = 1.02
let points[5] = 1.26
let points[6] = 1.50
let points[7] = vmid_v
let points[8] = vmid_v
foreach k 0 1 2 3 4 5 6 7 8
  setplot const

  * the drift points only where the run asks for them
  if $k > 6
    if drift = 0
      break
    end
  end
  if only >= 0
    if $k <> only
      continue
    end
  end
  let vcv = points[$k]
  alterparam vc = $&vcv
  if $k = 0
    alterparam kick = 10u
  else
    alterparam kick = 1m
  end
  reset

  * drift points at the temperature extremes, set after reset, which restores .temp
  if $k = 7
    option temp = -40
  end
  if $k = 8
    option temp = 125
  end
  tran 5p $&const.tstop 0 5p
  let vd = v(outp) - v(outn)
  if $k = 0
    wrdata start.txt vd
  end
  let first_a = -1
  let first_b = -1
  let later_a = -1
  let later_b = -1
  meas tran first_a when vd=0 rise=1 td=$&const.tread
  meas tran first_b when vd=0 rise=21 td=$&const.tread
  meas tran later_a when vd=0 rise=1 td=$&const.tlater
  meas tran later_b when vd=0 rise=21 td=$&const.tlater
  if first_a < 0 or first_b <= first_a or later_a < 0 or later_b <= later_a
    echo "Error: no oscillation to count at point $k"
    quit 1
  end
  let first_hz = 20 / (first_b - first_a)
  let later_hz = 20 / (later_b - later_a)
  echo point_{$k}_vctrl_v = $&const.vcv
  echo point_{$k}_first_hz = $&first_hz
  echo point_{$k}_later_hz = $&later_hz
end
.endc
.end
