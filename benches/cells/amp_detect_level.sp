Amplitude detector level against tank amplitude and common mode
.param amp=0.9 amp_after=0.9 vcm=0.7 fosc=4g

Vdd vdd 0 {vdd}

* raise en at 10 ns to time the settling
Ven en 0 DC {vdd} PULSE(0 {vdd} 10n 100p 100p 1 2)

* drive the tank nodes through 50 ohm, amplitude stepping to amp_after at 300 ns
Vsine sine 0 SIN(0 1 {fosc})
Venv envelope 0 PWL(0 {amp} 300n {amp} 302n {amp_after})
Bp srcp 0 V = {vcm} + v(envelope)*v(sine)/2
Bn srcn 0 V = {vcm} - v(envelope)*v(sine)/2
Vacp srcp drvp DC 0 AC 1
Rp drvp outp 50
Rn srcn outn 50

Xdut outp outn vpk en vdd 0 amp_detect

* load vpk with a comparator input pair gate (W 8 um, L 0.35 um)
Cload vpk 0 25f

.option method=trap
.control
set num_threads=1
let cms = vector(3)*0.15 + 0.55
let amps = vector(5)*0.1 + 0.7
let vref = 0
let amp_trip = 0
let vpk_first = 0
let vpk_last = 0
let a_last = 0
let vpk_target = 0

* find the bias point and the input capacitance of one side
op
print v(vpk) v(xdut.vb) v(xdut.ref)
let const.vref = v(vdd)/2
echo "vref_v = $&const.vref"
let idd = -i(Vdd)*1e6
echo "i_vdd_ua = $&idd"
ac lin 1 4g 4g
let cin = imag(i(Vacp)/v(outp))/(2*pi*4e9)*1e15
echo "cin_ff = $&cin"
setplot const
destroy all

* sweep the amplitude at each common mode
let j = 0
while j < 3
  let vc = cms[j]
  let cm_mv = vc*1000
  set cm_tag = $&cm_mv
  alterparam vcm = $&vc
  let const.amp_trip = 0
  let i = 0
  while i < 5
    let a = amps[i]
    let a_mv = a*1000
    set a_tag = $&a_mv
    alterparam amp = $&a
    alterparam amp_after = $&a
    reset
    echo "running vcm $&vc V, amplitude $&a V"
    tran 5p 250n
    meas tran vpk_level avg v(vpk) from=230n to=250n
    meas tran vpk_ripple pp v(vpk) from=230n to=250n
    echo "vpk_v_cm$cm_tag[0]_a$a_tag[0] = $&vpk_level"
    if i = 2
      let const.vpk_target = vpk_level
      let near = vpk_level - 0.005
      meas tran t_settle when v(vpk)=$&near rise=1
      let settle_ns = t_settle*1e9 - 10
      let ripple_mv = vpk_ripple*1000
      echo "settle_ns_cm$cm_tag[0] = $&settle_ns"
      echo "ripple_mv_cm$cm_tag[0] = $&ripple_mv"
    end
    if i > 0
      if const.vpk_last < const.vref
        if vpk_level >= const.vref
          let const.amp_trip = const.a_last + 0.1*(const.vref - const.vpk_last)/(vpk_level - const.vpk_last)
        end
      end
    end
    if i = 0
      let const.vpk_first = vpk_level
    end
    let const.vpk_last = vpk_level
    let const.a_last = a
    setplot const
    destroy all
    let i = i + 1
  end
  let slope = (vpk_last - vpk_first)/4*1000
  echo "slope_mv_per_100mv_cm$cm_tag[0] = $&slope"
  echo "amp_at_trip_v_cm$cm_tag[0] = $&amp_trip"
  let j = j + 1
end

* step the amplitude by 0.1 V onto 0.9 V and time the settling to 5 mV
alterparam vcm = 0.7
alterparam amp_after = 0.9
let low = vpk_target - 0.005
let high = vpk_target + 0.005

alterparam amp = 1.0
reset
echo "running amplitude step from 1.0 V to 0.9 V"
tran 5p 600n
meas tran t_down when v(vpk)=$&const.high fall=last
let step_ns = t_down*1e9 - 300
echo "step_settle_ns_down = $&step_ns"
setplot const
destroy all

alterparam amp = 0.8
reset
echo "running amplitude step from 0.8 V to 0.9 V"
tran 5p 600n
meas tran t_up when v(vpk)=$&const.low rise=last
let step_ns = t_up*1e9 - 300
echo "step_settle_ns_up = $&step_ns"
setplot const
destroy all

* check the current and vpk with en low
alter Ven dc = 0
op
let ioff = -i(Vdd)*1e6
let vpk_off = v(vpk)
echo "i_vdd_ua_en_low = $&ioff"
echo "vpk_v_en_low = $&vpk_off"
.endc
.end
