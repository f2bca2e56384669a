Reference spur on vctrl from detector, pump and filter in lock
.param c2=1.41e-12 vpre=0.85 offset=0 tref=8n tclkq=0.4n tspur=96n tscreen=40n tslope=-10p slopeseed=1
.param cvar=0.41p wvar={sqrt(cvar/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}
.csparam tref={tref} tspur={tspur} c2={c2} tscreen={tscreen} tslope={tslope} slopeseed={slopeseed}

* supplies, bias and the bias consumers' stand-ins as in pfdcp.sp
vsup vdd 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vrst rst_n 0 PWL(0 0 0.5n 0 0.55n {vdd})
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* clocks at 125 MHz through a source impedance and kit inverters, fb late by offset
vref refg 0 PULSE({vdd} 0 1.013n 50p 50p {tref/2-100p} {tref})
vfb fbg 0 PULSE({vdd} 0 {1.013n+offset} 50p 50p {tref/2-100p} {tref})
rref refg refs 50
rfb fbg fbs 50
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xifb fbs 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

* detector, phase check and pump; vpump reads the pump's current into vctrl
xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
xphase upb dn phase_high vdd 0 phase_check
vpump pump vctrl 0
xcp up upb dn dnb icp preset vmid en pump vdd 0 cp

* logic input on phase_high
xphase_load phase_high 0 0 vdd vdd phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f

* filter and the varactors' vctrl load as a kit capacitor, the shunt less the filter's C2
xfilter vctrl 0 loop_filter
xvarcap vctrl 0 sky130_fd_pr__cap_mim_m3_1 W={wvar} L={wvar} MF=1 m=1

* logic clock as in lock, rising tclkq after every second reference edge
vclksrc clksrc 0 pulse({vdd} 0 {1.013n+tclkq} 100p 100p {tref-100p} {2*tref})
rclksrc clksrc clkin 50
xclk clkin 0 0 vdd vdd clk_logic sky130_fd_sc_hd__inv_2

* window comparators behind the sense filter, outputs loaded as logic inputs
xsense vctrl vsense 0 vctrl_sense
xcomphigh vsense vhi clk_logic vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense vsense clk_logic vctrl_low en vdd 0 comp
cload_high vctrl_high 0 5f
cload_low vctrl_low 0 5f

* wire loads as in the analog loop
cwire_ref ref 0 5f
cwire_fb fb 0 5f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vctrl vctrl 0 10f

* filter alone for its own C2, 1 GOhm for a DC path
iac 0 lfin dc 0 ac 1
rdc lfin 0 1g
xlfa lfin 0 loop_filter

.ic v(vctrl)={vpre} v(xfilter.zero)={vpre}
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Seeds to screen and seeds of the full run, set by the bench. The header carries no seed, so
* setseed goes before every reset: the reset draws the kit's mismatch again from that seed, the
* same sample as a run started with it.
set screen_seeds = ( 1 2 3 4 5 6 7 8 9 10 11 12 )
set spur_seeds = ( )

* charge window of one logic period (two reference cycles) after the settling
setplot const
let tfrom = 2 * tref
let tstop = 4 * tref
let screened = 0

* screening: each seed in phase, and the slope seed also with fb early by tslope for the slopes
foreach seed $screen_seeds
  setplot const
  alterparam offset = 0
  setseed $seed
  reset
  ac lin 1 1g 1g
  let filter_c2_f = imag(1 / v(lfin)) / (2 * pi * 1e9)
  let load = const.c2 - filter_c2_f
  if load <= 0
    echo "Error: the shunt is below the filter's C2"
    quit 1
  end
  alterparam cvar = $&load
  op
  let vmid_now = v(vmid)
  if vmid_now < 0.3 | vmid_now > 1.5
    echo "Error: vmid out of range"
    quit 1
  end
  alterparam vpre = $&vmid_now
  destroy all

  setplot const
  let slope_runs = 1
  if $seed = slopeseed
    let slope_runs = 2
  end
  let run = 0
  while run < slope_runs
    setplot const
    let offset_s = run * tslope
    alterparam offset = $&offset_s
    setseed $seed
    reset
    save v(vctrl) i(vpump)
    tran 10p $&const.tscreen 0 10p
    let charge = 1
    meas tran charge integ i(vpump) from=$&const.tfrom to=$&const.tstop
    if charge = 1
      echo "Error: pump charge not measured at seed $seed"
      quit 1
    end
    let cycle_charge = charge / 2
    let screen_end = time[length(time) - 1]
    if const.run = 0
      echo screen_charge_s{$seed}_c = $&cycle_charge
      echo screen_end_s{$seed}_s = $&screen_end
      wrdata screen_s{$seed}.txt v(vctrl)
    else
      echo slope_seed = $seed
      echo slope_offset_s = $&const.offset_s
      echo slope_charge_c = $&cycle_charge
      echo slope_end_s = $&screen_end
      wrdata screen_slope.txt v(vctrl)
    end
    destroy all
    let const.run = const.run + 1
  end
  let const.screened = const.screened + 1
end
setplot const
echo screened_seeds = $&const.screened

* full run at each given seed
foreach seed $spur_seeds
  echo spur_seed = $seed

  * size the varactor stand-in from the filter's own C2 at 1 GHz
  setplot const
  alterparam offset = 0
  setseed $seed
  reset
  ac lin 1 1g 1g
  let filter_c2_f = imag(1 / v(lfin)) / (2 * pi * 1e9)
  let load = const.c2 - filter_c2_f
  echo filter_c2_f = $&filter_c2_f
  echo vctrl_load_f = $&load
  if load <= 0
    echo "Error: the shunt is below the filter's C2"
    quit 1
  end
  alterparam cvar = $&load

  * start vctrl and the filter's zero at this run's vmid
  op
  let vmid_now = v(vmid)
  echo ref_spur_vmid_v = $&vmid_now
  if vmid_now < 0.3 | vmid_now > 1.5
    echo "Error: vmid out of range"
    quit 1
  end
  alterparam vpre = $&vmid_now
  destroy all

  * pump charge over one logic period at three offsets
  setplot const
  let offsets = vector(3)
  let charges = vector(3)
  let points = 0
  foreach k 0 1 2
    setplot const
    let offset_s = ($k - 1) * 100p
    alterparam offset = $&offset_s
    setseed $seed
    reset
    save i(vpump)
    tran 10p $&const.tstop 0 10p
    let charge = 1
    meas tran charge integ i(vpump) from=$&const.tfrom to=$&const.tstop
    if charge = 1
      echo "Error: pump charge not measured at offset $&const.offset_s"
      quit 1
    end
    let const.offsets[$k] = const.offset_s
    let const.charges[$k] = charge / 2
    let cycle_charge = charge / 2
    echo offset_{$k}_s = $&const.offset_s
    echo charge_{$k}_c = $&cycle_charge
    let const.points = const.points + 1
    destroy all
  end
  echo offset_points = $&const.points
  setplot const

  * lock offset between the two offsets whose charges bracket zero
  let lock = 1
  if charges[0] <= 0 & charges[1] >= 0
    let lock = offsets[0] - charges[0] * (offsets[1] - offsets[0]) / (charges[1] - charges[0])
  end
  if charges[1] <= 0 & charges[2] >= 0
    let lock = offsets[1] - charges[1] * (offsets[2] - offsets[1]) / (charges[2] - charges[1])
  end
  if lock = 1
    echo "Error: the pump charge does not cross zero within 100 ps"
    quit 1
  end
  echo lock_offset_s = $&lock

  * Read vctrl at the lock offset. There is no oscillator in this deck, so the varactors' ripple
  * at twice its frequency is absent; it is no reference spur, and the 125 MHz term rejects it.
  alterparam offset = $&lock
  setseed $seed
  reset
  save v(vctrl) v(vsense)
  tran 10p $&const.tspur 0 10p
  wrdata ref_spur.txt v(vctrl) v(vsense)
  let spur_end_s = time[length(time) - 1]
  echo ref_spur_end_s = $&spur_end_s
  destroy all
end
.endc
.end
