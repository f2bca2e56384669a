Divide-by-two as drawn, at both ends of the design common-mode range
* The blocks bench of the CI run of commit 7e2627a predicted the tank's common mode at 0.5054 V (ff)
* to 0.6056 V (ss) over every band code and the three corners (schematic). The design range adds
* 50 mV each side.
.param cm_low=0.455 cm_high=0.656 apk=0.405
.param fin_mhz=3200 vcm=0.455
.param fin={fin_mhz*1e6}
.csparam range_low = cm_low
.csparam range_high = cm_high
.option method=trap

* supply, enable and the bias block that feeds the divider's bias
vsupply vdd 0 {vdd}
venable en 0 {vdd}
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* tank drive, 25 Ohm a side
vtankp tankp 0 sin({vcm} {apk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {apk} {fin} 0 0 180)
rtankp tankp inp 25
rtankn tankn inn 25

xdiv2bias ibias_div bias en vdd 0 div2_bias
xdiv inp inn outp outn bias vdd 0 div2

* both buffers, loaded as in the product
xbufout outp outn clk_out en vdd 0 cml2cmos
xbuffb outp outn fbclk en vdd 0 cml2cmos
cout clk_out 0 20f
cfbclk fbclk 0 10f

.control
set num_threads=1

foreach level 0 1
  foreach fmhz 3200 4800
    if $level = 0
      alterparam vcm = $&const.range_low
      set end = low
    else
      alterparam vcm = $&const.range_high
      set end = high
    end
    alterparam fin_mhz = $fmhz
    reset
    echo running input common mode $end, fin $fmhz MHz

    * settle 4 ns, then 20 output cycles at fin/2
    let tpin = 1e-6 / $fmhz
    let tmax = tpin / 50
    let tstop = 4.2e-9 + 46 * tpin
    tran $&tmax $&tstop 0 $&tmax
    rusage time

    * crossings after settling
    let vdin = v(inp) - v(inn)
    let vdout = v(outp) - v(outn)
    let tin1 = -1
    let tin2 = -1
    let tout1 = -1
    let tout2 = -1
    meas tran tin1 when vdin=0 rise=1 td=4n
    meas tran tin2 when vdin=0 rise=41 td=4n
    meas tran tout1 when vdout=0 rise=1 td=4n
    meas tran tout2 when vdout=0 rise=21 td=4n
    let vpmax = 0
    let vpmin = 0
    meas tran vpmax max v(outp) from=4n to=$&tstop
    meas tran vpmin min v(outp) from=4n to=$&tstop

    * a run that stops short or misses a crossing gives no ratio
    let case_end_s = time[length(time) - 1]
    let ratio = 0
    if case_end_s > tstop * 0.999 and tin2 > tin1 and tin1 > 0 and tout2 > tout1 and tout1 > 0
      let ratio = (tout2 - tout1) / (tin2 - tin1) * 2
    end
    let swing = (vpmax - vpmin) / 2
    echo div2_ratio = $&ratio
    echo div2_ratio_cm_{$end}_f{$fmhz} = $&ratio
    echo div2_end_cm_{$end}_f{$fmhz}_s = $&case_end_s
    echo div2_stop_cm_{$end}_f{$fmhz}_s = $&tstop
    echo div2_swing_cm_{$end}_f{$fmhz}_v = $&swing
    destroy all
  end
end
.endc
.end
