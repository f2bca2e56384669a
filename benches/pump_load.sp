Detector and pump charge per reference cycle into the loop filter and oscillator
.include spice/coil.spice
.include spice/vco.spice

* The blocks are placed as in pll_analog, except that fb comes from a source, so the pump
* works into the filter and the running oscillator's vctrl load that the loop gives it.
.param band=13 trim=4 offset=0 tref=8n trelease=12n tclkq=0.4n
.csparam tref={tref}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* code bits
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* controls, preset to vmid until trelease, divider held
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})
vdivrst div_rst_n 0 0
vouten out_en 0 {vdd}

* clocks through a source impedance and kit inverters, fb late by offset
vref refg 0 pulse({vdd} 0 1.013n 50p 50p {tref/2-50p} {tref})
vfb fbg 0 pulse({vdd} 0 {1.013n+offset} 50p 50p {tref/2-50p} {tref})
rref refg refs 50
rfb fbg fbs 50
xiref refs bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_2
xifb fbs bench_gnd bench_gnd bench bench fb sky130_fd_sc_hd__inv_2

* logic clock running as in lock, rising tclkq after every second reference edge
vclksrc clksrc 0 pulse({vdd} 0 {1.013n+tclkq} 100p 100p {tref-100p} {2*tref})
rclksrc clksrc clkin 50
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

* loop blocks as in pll_analog
xbias ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ ibias_vco en vdd 0 vco
xamp outp outn vpk en vdd 0 amp_detect
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xbufout d2p d2n clk_out out_en vdd 0 cml2cmos
xbuffb d2p d2n fbclk en vdd 0 cml2cmos
xdiv16 fbclk div_rst_n fb_div q4 q8 vdd 0 tspc_div16
xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
xphase upb dn phase_high vdd 0 phase_check
xphase_load phase_high 0 0 vdd vdd phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f
xcp up upb dn dnb ibias_cp preset vmid cp_en pump vdd 0 cp
vpump pump vctrl 0
xfilter vctrl 0 loop_filter
xcompamp vpk vref clk_logic amp_high en vdd 0 comp
xsense vctrl vsense 0 vctrl_sense
xcomphigh vsense vhi clk_logic vctrl_high en vdd 0 comp_high
xsenselo vlo vlo_sense 0 vctrl_sense
xcomplow vlo_sense vsense clk_logic vctrl_low en vdd 0 comp
cout clk_out 0 20f

* wire loads as in pll_analog
cwire_d2p d2p 0 5f
cwire_d2n d2n 0 5f
cwire_fbclk fbclk 0 3f
cwire_fb fb 0 5f
cwire_fbdiv fb_div 0 5f
cwire_ref ref 0 5f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vctrl vctrl 0 10f
cwire_bias div_bias 0 5f

* start-up kick of the tank
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)

* A 1 TOhm shunt on every node lets the operating point converge at ff, as in the loop decks.
.option method=trap rshunt=1e12

.control
set num_threads=1

* charge of two reference cycles at each offset, after the oscillator has started
setplot const
let tstop = 4 * tref
let tfrom = 2 * tref
let points = 0
foreach k 0 1 2
  setplot const
  let offset_s = ($k - 1) * 100p
  alterparam offset = $&offset_s
  reset
  save i(vpump) v(vctrl)
  tran 10p $&const.tstop 0 10p
  let charge = 1
  meas tran charge integ i(vpump) from=$&const.tfrom to=$&const.tstop
  if charge = 1
    echo "Error: pump charge not measured at offset $&const.offset_s"
    quit 1
  end
  let vctrl_start = 0
  meas tran vctrl_start find v(vctrl) at=$&const.tfrom
  let cycle_charge = charge / 2
  echo offset_{$k}_s = $&const.offset_s
  echo charge_{$k}_c = $&cycle_charge
  echo vctrl_{$k}_v = $&vctrl_start
  let const.points = const.points + 1
  destroy all
end
echo offset_points = $&const.points
.endc
.end
