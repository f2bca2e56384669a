* cp up and down current match over the vctrl window
* The supply is {vdd}, so the ss run is the 1.71 V case.
* Up and down are switched to vctrl together for half of each 8 ns cycle, as in lock, so the
* replica loop keeps its operating point and the net vctrl current is the up/down difference.
* i_up_ua and i_dn_ua are the source and sink currents at the operating point (dump path),
* which the replica loop makes equal, so they give the pump level and not its match.
* The hot case repeats the window at 125 C and 1.71 V with the corner's process, resistors and
* capacitors, so at ff (both low) it is the fast, hot, low-supply crossing. The corner's
* own figures come from the first pass alone.

.param vc=0.85 tper=8n ton=4n

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* switch drive through kit inverters, true and complement from opposite pulses
vpa pa 0 PULSE({vdd} 0 2n 50p 50p {ton-50p} {tper})
vpb pb 0 PULSE(0 {vdd} 2n 50p 50p {ton-50p} {tper})
xiup pa 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiupb pb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xidn pa 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb pb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* vctrl held by a DC source in place of the loop filter
vc vctrl 0 {vc}
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp

.control
set num_threads=1
let points = vector(8)
let mismatch = vector(16)
let iup = vector(16)
let idn = vector(16)
let k = 0
foreach hot 0 1
  if $hot > 0
    alterparam vdd = 1.71
  end
  foreach v 0.35 0.50 0.65 0.80 0.95 1.10 1.25 1.40
    alterparam vc = $v
    reset

    * reset restores the header's temperature, so the hot case sets it after each one
    if $hot > 0
      option temp=125
      echo "cp_match: vctrl = $v V, 125 C, 1.71 V"
    else
      echo "cp_match: vctrl = $v V"
    end
    op
    let iup[k] = @m.xcp.xmupdump.msky130_fd_pr__pfet_01v8[id]
    let idn[k] = @m.xcp.xmdndump.msky130_fd_pr__nfet_01v8[id]
    let inet = 1

    * cycles 3 and 4; cycles 4 to 6 gave 0.263 against 0.268 % at tt
    tran 5p 34n
    meas tran inet avg i(vc) from=18n to=34n
    if abs(inet) > 0.1
      echo "Error: vctrl current not measured at vctrl $v V"
      quit 1
    end
    let ratio = inet / (0.5 * (iup[k] + idn[k]) / 2)
    let mismatch[k] = 100 * ratio
    let points[k % 8] = $v
    let k = k + 1
    destroy all
  end
end

* split the corner's window from the hot case
let corner_mismatch = mismatch[0,7]
let hot_mismatch = mismatch[8,15]
let corner_iup = iup[0,7]
let corner_idn = idn[0,7]
print points corner_mismatch hot_mismatch corner_iup corner_idn
let mismatch_max_pct = vecmax(abs(corner_mismatch))
let mismatch_hot_max_pct = vecmax(abs(hot_mismatch))
let i_up_ua = 1e6 * mean(corner_iup)
let i_dn_ua = 1e6 * mean(corner_idn)
let i_up_min_ua = 1e6 * vecmin(corner_iup)
let i_up_max_ua = 1e6 * vecmax(corner_iup)
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "mismatch_hot_max_pct = $&mismatch_hot_max_pct"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "i_up_min_ua = $&i_up_min_ua"
echo "i_up_max_ua = $&i_up_max_ua"
.endc
.end
