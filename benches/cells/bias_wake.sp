bias wake from en low
* The DC point is solved with en low, and en rises at 5 ns. Every output is loaded as in
* the analog top level. A output is awake once its average over one comparator clock period
* (16 ns) stays within 1 % of its value at the end of the run, or 2 mV for a voltage if that
* is wider. The average keeps the comparators' kick on vlo and vhi out of the settling time.

.param ten=5n vco_diode_w=6 vco_diode_l=0.35

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* current outputs through zero-volt sources
vicp icp icp_l 0
vidiv idiv idiv_l 0

* oscillator tail reference into the core's pfet_01v8_lvt diode
vivco ivco_d ibias_vco 0
xdvco ivco_d ivco_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W={vco_diode_w} L={vco_diode_l}

* varactor at the tank common mode and a held vctrl
vtank tank 0 0.7
vctl vctrl 0 0.85
xvar tank tank vctrl vb1 vb2 vb3 0 vco_varactor

* pump, detector idle through kit inverters, no preset
vlow lo 0 0
vhigh hi 0 {vdd}
xiup hi 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiupb lo 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xidn hi 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb lo 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xcp up upb dn dnb icp_l lo vmid en vctrl vdd 0 cp

* divider bias and divide-by-two at rest
xdiv2bias idiv_l div_bias en vdd 0 div2_bias
xdiv2 tank tank d2p d2n div_bias vdd 0 div2
cwire_bias div_bias 0 5f

* amplitude and window comparators on the logic clock, 62.5 MHz
vclk clk_src 0 pulse(0 {vdd} 3.013n 100p 100p 7.9n 16n)
xiclk clk_src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xiclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vpk vpk 0 0.6
xcompamp vpk vref clk amp_high en vdd 0 comp
xcomphigh vctrl vhi clk vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense vctrl clk vctrl_low en vdd 0 comp

* Gear, because trapezoidal steps ring at the comparators' clock edges and took 17 Newton
* iterations a point, ten times the run time, for a wake time within 3 % of this one.
.option method=gear

.control
set num_threads=1
tran 1n 2u 0 1n
linearize
let ten = 5n
let twake = 0
let tlate = 0.75 * time[length(time) - 1] - ten
let period = 16
let samples = length(time)
let last = samples - period

* moving average over one clock period, stamped at the window's end
let tavg = time[period - 1, samples - 1]

* voltages, 1 % or 2 mV
foreach node vmid vref vlo vhi vb1 vb2 vb3
  let raw = v($node)
  let sig = raw[0, last] * 0
  let k = 0
  while k < period
    let sig = sig + raw[k, last + k]
    let k = k + 1
  end
  let sig = sig / period
  let final = sig[last]
  let tol = 0.01 * abs(final)
  if tol < 2m
    let tol = 2m
  end
  let t = vecmax(tavg * (abs(sig - final) gt tol)) - ten
  echo "{$node}_final_v = $&final"
  echo "wake_{$node}_s = $&t"
  if t > twake
    let twake = t
  end
end

* currents into the pump, divider bias and oscillator, 1 %
foreach source vicp vidiv vivco
  let raw = i($source)
  let sig = raw[0, last] * 0
  let k = 0
  while k < period
    let sig = sig + raw[k, last + k]
    let k = k + 1
  end
  let sig = sig / period
  let final = sig[last]
  let tol = 0.01 * abs(final)
  let t = vecmax(tavg * (abs(sig - final) gt tol)) - ten
  echo "{$source}_final_a = $&final"
  echo "wake_{$source}_s = $&t"
  if t > twake
    let twake = t
  end
end

* An output still moving in the last quarter of the run has not settled, so its time is no reading
if twake > tlate
  echo "Error: an output has not settled within the first three quarters of the run"
  quit 1
end
echo "bias_wake_s = $&twake"
.endc
.end
