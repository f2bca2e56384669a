cml2cmos supply current and output pulses when en falls
.param fin=2e9 vcm=1.2 amp=0.3
.param tquiet=1 tfall=5.13n trise=1 tend=46.3n
.csparam tend={tend} fin={fin} tfall={tfall}

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vss 0 0

* drive from a divider stand-in that stops at tquiet on a zero crossing, 100 ohm per side
bp sp 0 v = {vcm} + {amp}*sin(2*pi*{fin}*time)*(time < {tquiet} ? 1 : 0)
bn sn 0 v = {vcm} - {amp}*sin(2*pi*{fin}*time)*(time < {tquiet} ? 1 : 0)
rp sp inp 100
rn sn inn 100

* drive en low at tfall and high again at trise through a kit inverter
ven ens 0 pwl(0 0 {tfall} 0 {tfall+50p} {vdd} {trise} {vdd} {trise+50p} 0)
xen ens vss vss vdrv vdrv en sky130_fd_sc_hd__inv_1

xdut inp inn out en vdd vss cml2cmos

* load with 20 fF for the next stage
cload out vss 20f

.option method=trap
.control
set num_threads=1

* run three cases: the input running while en falls and rises again, the input stopped
* 1.13 ns before en falls, and the input stopping a quarter period after en falls
set cases = ( running stopped together )
set quiet = ( 1 4n 5.25n )
set rising = ( 40.37n 1 1 )
let k = 0
foreach case $cases
  let k = k + 1
  alterparam tquiet = $quiet[$&k]
  alterparam trise = $rising[$&k]
  reset
  tran 0.5p $&const.tend 0 8p
  echo "case $case"

  * average the supply current 25 to 35 ns after en falls
  let isup = 1
  meas tran isup avg i(vsup) from=30.13n to=40.13n
  if isup > 0
    echo "measure failed in $case"
    echo "standby_fail_$case = 1"
  end
  let iua = -isup*1e6
  echo "i_vdd_ua_$case = $&iua"

  * find the shortest high or low pulse on out after 4 ns from every crossing of half the supply
  let vh = -1
  meas tran vh avg v(vdd) from=1n to=2n
  let vh = vh/2
  let high = v(out) gt vh
  let last = length(high) - 1
  let step = high[1,last] - high[0,last - 1]
  let crossings = mean(abs(step))*last
  let quarter = 0.25/const.fin
  let shortest = 1u
  let previous = 0
  let n = 1
  while n <= crossings
    let tc = -1
    meas tran tc when v(out)=$&vh cross=$&n
    if tc > 4n and previous > 4n
      let shortest = min(shortest, tc - previous)
    end
    let previous = tc
    let n = n + 1
  end
  let shortest_ps = shortest*1e12
  let glitch = shortest lt quarter
  echo "crossings_$case = $&crossings"
  echo "shortest_pulse_ps_$case = $&shortest_ps"

  * time the front end switching off after en falls, -1 if it stays on
  let offmax = -1
  meas tran offmax max v(xdut.off) from=$&const.tfall to=$&const.tend
  let off_ns = -1
  if offmax > vh
    let toff = -1
    meas tran toff when v(xdut.off)=$&vh rise=1 from=$&const.tfall
    let off_ns = (toff - const.tfall)*1e9
  end
  echo "power_down_ns_$case = $&off_ns"

  * check that out stays low 25 to 35 ns after en falls
  let outmax = -1
  meas tran outmax max v(out) from=30.13n to=40.13n
  if outmax < 0
    echo "measure failed in $case"
    echo "standby_fail_$case = 1"
  end
  echo "out_parked_max_v_$case = $&outmax"

  * check that the latched enable is cleared, so that a wake passes both flip-flops
  let enlmax = -1
  meas tran enlmax max v(xdut.enl) from=30.13n to=40.13n
  echo "enl_parked_max_v_$case = $&enlmax"
  echo "glitch_$case = $&glitch"
  destroy all
end
.endc
.end
