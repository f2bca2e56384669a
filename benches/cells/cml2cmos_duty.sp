cml2cmos duty cycle, delay and enable gating
.param fin=2e9 vcm=1.2 amp=0.3
.param ten=1 tlow=1n tper=2n

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vss 0 0

* drive from a divider stand-in, 100 ohm per side
vp sp 0 dc {vcm} sin({vcm} {amp} {fin}) ac 1
vn sn 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rp sp inp 100
rn sn inn 100

* drive enable through a kit inverter
ven ens 0 pulse(0 {vdd} {ten} 50p 50p {tlow} {tper})
xen ens vss vss vdrv vdrv en sky130_fd_sc_hd__inv_1

xdut inp inn out en vdd vss cml2cmos

* load with 20 fF for the next stage
cload out vss 20f

.option method=trap
.control
set num_threads=1
set dmin = 100
set dmax = 0

* measure input admittance per side
ac lin 1 2e9 2e9
let yin = -i(vp)/v(inp)
let cin = real(imag(yin)/(2*pi*2e9)*1e15)
let rin = real(1/real(yin)/1e3)
echo "cin_ff = $&cin"
echo "rin_kohm = $&rin"

* sweep frequency and common mode
foreach fx 20 24
  foreach vx 08 12 15
    let fval = $fx*1e8
    let vval = $vx/10
    alterparam fin = $&fval
    alterparam vcm = $&vval
    reset
    tran 0.5p 8n 0 8p
    set tag = f{$fx}_cm{$vx}
    echo "point $tag"
    let vh = -1
    meas tran vh avg v(vdd) from=1n to=2n
    let vh = vh/2
    let vd = v(inp) - v(inn)
    let tin = -1
    let tr1 = -1
    let tr2 = -1
    let tf1 = -1
    let isup = 1
    meas tran tin when vd=0 rise=1 from=4n
    meas tran tr1 when v(out)=$&vh rise=1 from=$&tin
    meas tran tr2 when v(out)=$&vh rise=7 from=$&tin
    meas tran tf1 when v(out)=$&vh fall=1 from=$&tr1
    meas tran isup avg i(vsup) from=$&tr1 to=$&tr2
    if tin < 0 or tr1 < 0 or tr2 < 0 or tf1 < 0 or isup > 0
      echo "measure failed at $tag"
      echo "duty_fail_$tag = 1"
    else
      let per = (tr2 - tr1)/6
      let duty = (tf1 - tr1)/per*100
      let fout = 1/per/1e9
      let delay = (tr1 - tin)*1e12
      let imA = -isup*1e3
      echo "duty_pct_$tag = $&duty"
      echo "f_out_ghz_$tag = $&fout"
      echo "delay_ps_$tag = $&delay"
      echo "i_vdd_ma_$tag = $&imA"
      if duty < $dmin
        set dmin = "$&duty"
      end
      if duty > $dmax
        set dmax = "$&duty"
      end
    end
  end
end
echo "duty_min_pct = $dmin"
echo "duty_max_pct = $dmax"

* toggle enable against the clock
set pmin = 1000
foreach fx 20 24
  let fval = $fx*1e8
  alterparam fin = $&fval
  alterparam vcm = 1.2
  alterparam ten = 3.13n
  alterparam tlow = 4.37n
  alterparam tper = 9.71n
  reset
  tran 0.5p 60n 0 8p
  set tag = f{$fx}
  echo "enable point $tag"
  let vh = -1
  meas tran vh avg v(vdd) from=1n to=2n
  let vh = vh/2
  set wmin = 1000
  set lmin = 1000
  let pulses = 0
  let k = 1
  let more = 1
  while more > 0
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran tr when v(out)=$&vh rise=$&k from=1n
    if tr < 0 or tr > 58n
      let more = 0
    else
      meas tran tf when v(out)=$&vh fall=1 from=$&tr
      if tf < 0
        let more = 0
      else
        let pulses = pulses + 1
        let width = (tf - tr)*1e12
        if width < $wmin
          set wmin = "$&width"
        end
        if tf < 58n
          meas tran tn when v(out)=$&vh rise=1 from=$&tf
        end
        if tn > 0
          let gap = (tn - tf)*1e12
          if gap < $lmin
            set lmin = "$&gap"
          end
        end
      end
    end
    let k = k + 1
  end
  echo "pulses_counted_$tag = $&pulses"
  echo "min_pulse_ps_$tag = $wmin"
  echo "min_low_ps_$tag = $lmin"

  * time wake-up to the first output edge
  let twake = -1
  meas tran twake when v(out)=$&vh rise=1 from=7.55n
  if twake < 0
    echo "wake_fail_$tag = 1"
  else
    let twake = (twake - 7.55n)*1e9
    echo "wake_ns_$tag = $&twake"
  end
  if $wmin < $pmin
    set pmin = "$wmin"
  end
end
echo "min_pulse_ps = $pmin"

* measure supply current after a long disable
alterparam tlow = 40n
alterparam tper = 100n
reset
tran 0.5p 45n 0 8p
let ioff = 1
meas tran ioff avg i(vsup) from=35n to=43n
let ioff = -ioff*1e6
echo "i_off_ua = $&ioff"
.endc
.end
