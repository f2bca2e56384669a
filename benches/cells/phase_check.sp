* phase check bound on either side of lock, and with the reference missing
* ref and fb come from 50 ps pulses through 50 Ohm and kit inverters. The detector carries the pump
* at vctrl 0.85 V and the phase check, and phase_high drives a kit inverter and wire as the logic does.
* fb is moved by off (positive when fb is late) in cycles 1 and 2 only, so every case must read low in
* cycles 0 and 3. ncycles stops ref after that many pulses for the missing-reference run.

.param off=0 tper=8n ncycles=100
.csparam tper_s = {tper}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vrst rst_n 0 PWL(0 0 0.5n 0 0.55n {vdd})
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* clocks through kit inverters
vref refg 0 PULSE({vdd} 0 1.013n 50p 50p 3.9n {tper} {ncycles})
vfb fbg 0 PWL(0 {vdd} 1.013n {vdd} 1.063n 0 4.963n 0 5.013n {vdd}
+ {1.013n+tper+off} {vdd} {1.063n+tper+off} 0 {4.963n+tper+off} 0 {5.013n+tper+off} {vdd}
+ {1.013n+2*tper+off} {vdd} {1.063n+2*tper+off} 0 {4.963n+2*tper+off} 0 {5.013n+2*tper+off} {vdd}
+ {1.013n+3*tper} {vdd} {1.063n+3*tper} 0 {4.963n+3*tper} 0 {5.013n+3*tper} {vdd}
+ {1.013n+4*tper} {vdd} {1.063n+4*tper} 0 {4.963n+4*tper} 0 {5.013n+4*tper} {vdd}
+ {1.013n+5*tper} {vdd} {1.063n+5*tper} 0 {4.963n+5*tper} 0 {5.013n+5*tper} {vdd})
rref refg refs 50
rfb fbg fbs 50
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xifb fbs 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

* detector, pump and phase check
xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
vc vctrl 0 0.85
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp
xphase upb dn phase_high vdd 0 phase_check

* logic input and its wire
xlogic phase_high 0 0 vdd vdd phase_high_b sky130_fd_sc_hd__inv_1
cwire phase_high 0 5f

.control
set num_threads=1
let coarse = vector(8) * 40e-12
let refine = 5
let first = 1.013e-9
let period = tper_s

* run lengths at a 125 MHz reference, scaled with its period
let case_stop = 29.5e-9 * period / 8e-9
let missing_stop = 49.5e-9 * period / 8e-9

* sweep each side up to the second high reading, then halve the step between the last low and the first high
foreach sign 1 -1
  let low = -1
  let high = -1
  let highs = 0
  let k = 0
  let step = 0
  while step lt length(coarse) + refine
    if step lt length(coarse)
      if highs ge 2
        let step = length(coarse)
      end
    end
    if step ge length(coarse)
      if high lt 0
        break
      end
      if low lt 0
        break
      end
    end
    if step lt length(coarse)
      let d = coarse[step]
    else
      let d = (low + high) / 2
    end
    let o = $sign * d
    alterparam off = $&o
    reset

    * Keep the largest step at 10 ps, because 20 ps put the bounds 6 to 14 ps high.
    tran 10p $&case_stop
    let vsup = v(vdd)[0]

    * phase_high 4 ns and 7.5 ns after the earlier edge of each cycle, the last read at 4 ns only
    let levels = vector(8) * 0
    let cycle = 0
    while cycle lt 4
      let shift = 0
      if o lt 0
        if (cycle eq 1) | (cycle eq 2)
          let shift = o
        end
      end
      let early = first + cycle * period + shift
      let t4 = early + 4e-9
      let t7 = early + 7.5e-9
      if cycle eq 3
        let t7 = t4
      end
      let r4 = -1
      let r7 = -1
      meas tran r4 find v(phase_high) at=$&t4
      meas tran r7 find v(phase_high) at=$&t7
      let levels[2 * cycle] = r4
      let levels[2 * cycle + 1] = r7
      let cycle = cycle + 1
    end
    echo phase_case: offset $&o levels $&levels

    * settling of the rise in cycle 1 and the fall in cycle 3 of a case that reads high
    let reads_high = levels[4] gt vsup / 2
    if reads_high
      let top = 0.9 * vsup
      let bottom = 0.1 * vsup
      let from1 = first + period + (o lt 0) * o
      let from3 = first + 3 * period
      let t_rise = -1
      let t_fall = -1
      meas tran t_rise when v(phase_high)=$&top rise=1 td=$&from1
      meas tran t_fall when v(phase_high)=$&bottom fall=1 td=$&from3
      let settle_rise = t_rise - from1
      let settle_fall = t_fall - from3
      echo phase_settle: offset $&o rise $&settle_rise fall $&settle_fall
      let highs = highs + 1
    end

    if step lt length(coarse)
      if reads_high
        if high lt 0
          let high = d
        end
      else
        if high lt 0
          let low = d
        end
      end
    else
      if reads_high
        let high = d
      else
        let low = d
      end
    end
    let step = step + 1
  end
end

* reference stopped after its first pulse, fb running
alterparam off = 0
alterparam ncycles = 1
reset
tran 10p $&missing_stop
let missing = vector(12) * 0
let cycle = 0
while cycle lt 6
  let t4 = first + cycle * period + 4e-9
  let t7 = first + cycle * period + 7.5e-9
  let r4 = -1
  let r7 = -1
  meas tran r4 find v(phase_high) at=$&t4
  meas tran r7 find v(phase_high) at=$&t7
  let missing[2 * cycle] = r4
  let missing[2 * cycle + 1] = r7
  let cycle = cycle + 1
end
echo phase_missing: levels $&missing
.endc
.end
