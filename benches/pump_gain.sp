Detector and pump charge per reference cycle against phase offset
* vctrl is held at vmid by a source, which collects the pump's charge. With fine set, the
* offsets lie a few picoseconds either side of center, for the dead zone.

.param vc=0.85 offset=0 tref=8n center=0 fine=0
.csparam tref={tref}
.csparam center={center}
.csparam fine={fine}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias

* other bias outputs into their consumers' input devices
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* clocks through a source impedance and kit inverters, fb late by offset
vref refg 0 pulse({vdd} 0 1.013n 50p 50p {tref/2-50p} {tref})
vfb fbg 0 pulse({vdd} 0 {1.013n+offset} 50p 50p {tref/2-50p} {tref})
rref refg refs 50
rfb fbg fbs 50
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fbs 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
xphase upb dn phase_high vdd 0 phase_check
xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp
vc vctrl 0 {vc}

* logic input on phase_high
xphase_load phase_high 0 0 vdd vdd phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f

* wire loads as in the loop
cwire_ref ref 0 5f
cwire_fb fb 0 5f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vctrl vctrl 0 10f

.control
set num_threads=1

* bias levels
op
let vmid_v = v(vmid)
let vctrl_low_v = v(vlo)
let vctrl_high_v = v(vhi)
echo vmid_v = $&vmid_v
echo vctrl_low_v = $&vctrl_low_v
echo vctrl_high_v = $&vctrl_high_v
alterparam vc = $&vmid_v

* charge of two reference cycles at each offset
setplot const
let tstop = 4 * tref
let tfrom = 2 * tref
let index = 0
if fine > 0
  set steps = ( -20p -10p -5p -2p 2p 5p 10p 20p )
else
  set steps = ( -100p 0 100p )
end
foreach step $steps
  setplot const
  let offset_s = center + $step
  alterparam offset = $&offset_s
  reset
  tran 10p $&const.tstop
  let charge = 1
  meas tran charge integ i(vc) from=$&const.tfrom to=$&const.tstop
  if charge = 1
    echo "Error: pump charge not measured at offset $&const.offset_s"
    quit 1
  end
  let cycle_charge = charge / 2
  set label = "$&const.index"
  echo offset_{$label}_s = $&const.offset_s
  echo charge_{$label}_c = $&cycle_charge
  destroy all
  let const.index = const.index + 1
end
echo offset_points = $&const.index
.endc
.end
