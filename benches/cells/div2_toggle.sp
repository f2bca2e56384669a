Divide-by-two toggle over input frequency and common mode
.param fin_mhz=3840 vcm_mv=700 apk=0.45
.param fin={fin_mhz*1e6} vcm={vcm_mv*1e-3}
.option method=trap

* supply and enable
vsupply vdd 0 {vdd}
venable en 0 {vdd}

* tank drive, 25 ohm per side
vtankp tankp 0 sin({vcm} {apk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {apk} {fin} 0 0 180)
rtankp tankp inp 25
rtankn tankn inn 25

* bias block output, ideal 50 uA into ibias for this bench only
ibias 0 ibias 50u
xbias ibias bias en vdd 0 div2_bias
xdiv inp inn outp outn bias vdd 0 div2

* cml2cmos input, 10 fF per side
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1
let ratio_min = 1e9
let ratio_max = -1e9
let failed = 0

foreach fmhz 3200 3840 4000 4800
  foreach cmv 500 700 900
    alterparam fin_mhz = $fmhz
    alterparam vcm_mv = $cmv
    reset
    echo running fin $fmhz MHz, vcm $cmv mV

    * settle 4 ns, then 20 output cycles at fin/2
    let tpin = 1e-6 / $fmhz
    let tmax = tpin / 50
    let tstop = 4.2e-9 + 46 * tpin
    tran $&tmax $&tstop 0 $&tmax

    * crossings after settling
    let vdin = v(inp) - v(inn)
    let vdout = v(outp) - v(outn)
    let vcmout = (v(outp) + v(outn)) / 2
    let tin1 = -1
    let tin2 = -1
    let tout1 = -1
    let tout2 = -1
    meas tran tin1 when vdin=0 rise=1 td=4n
    meas tran tin2 when vdin=0 rise=41 td=4n
    meas tran tout1 when vdout=0 rise=1 td=4n
    meas tran tout2 when vdout=0 rise=21 td=4n

    * levels over the same window
    let vpmax = 0
    let vpmin = 0
    let vcmavg = 0
    let iavg = 0
    meas tran vpmax max v(outp) from=4n to=$&tstop
    meas tran vpmin min v(outp) from=4n to=$&tstop
    meas tran vcmavg avg vcmout from=4n to=$&tstop
    meas tran iavg avg i(vsupply) from=4n to=$&tstop

    * input capacitance per side, from the current in phase with dv/dt
    let slope = deriv(v(inp))
    let cross_product = -i(vtankp) * slope
    let slope_square = slope * slope
    let charge_term = 0
    let slope_term = 0
    meas tran charge_term integ cross_product from=$&tin1 to=$&tin2
    meas tran slope_term integ slope_square from=$&tin1 to=$&tin2

    set suffix = f{$fmhz}_cm{$cmv}
    if tin2 > tin1 and tin1 > 0 and tout2 > tout1 and tout1 > 0
      let fin_ghz = 40 / (tin2 - tin1) / 1e9
      let fout_ghz = 20 / (tout2 - tout1) / 1e9
      let div2_ratio = fin_ghz / fout_ghz
    else
      let fin_ghz = $fmhz / 1000
      let fout_ghz = 0
      let div2_ratio = 0
      let failed = failed + 1
    end
    let out_swing_v = (vpmax - vpmin) / 2
    let out_cm_v = vcmavg
    let i_vdd_ma = -iavg * 1000
    let c_in_ff = 0
    if slope_term > 0
      let c_in_ff = charge_term / slope_term * 1e15
    end
    echo fin_ghz_$suffix = $&fin_ghz
    echo fout_ghz_$suffix = $&fout_ghz
    echo div2_ratio_$suffix = $&div2_ratio
    echo out_swing_v_$suffix = $&out_swing_v
    echo out_cm_v_$suffix = $&out_cm_v
    echo i_vdd_ma_$suffix = $&i_vdd_ma
    echo c_in_ff_$suffix = $&c_in_ff
    if div2_ratio < ratio_min
      let ratio_min = div2_ratio
    end
    if div2_ratio > ratio_max
      let ratio_max = div2_ratio
    end
    destroy all
  end
end

echo div2_ratio_min = $&ratio_min
echo div2_ratio_max = $&ratio_max
echo div2_failed_points = $&failed
.endc
.end
