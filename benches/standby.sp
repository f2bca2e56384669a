Supply power of the analog loop in standby and powered down
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_analog.spice

.param band=13 trim=4 biason=1 tstandby=15n tstop=48n tref=8n tdelay=1.2n tclkq=0.4n
.csparam tstop={tstop} tfrom={tstop-2*tref} supply={vdd}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* code bits held through standby
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* oscillator running until tstandby, then the controls as the logic drives them in standby;
* biason=0 also powers the bias block down, as after reset
vbiasen bias_en 0 pwl(0 {vdd} {tstandby} {vdd} {tstandby+50p} {biason*vdd})
ven en 0 pwl(0 {vdd} {tstandby} {vdd} {tstandby+50p} 0)
vpreset preset 0 0
vcpen cp_en 0 0
vpfdrst pfd_rst_n 0 0
vdivrst div_rst_n 0 0
vouten out_en 0 pwl(0 {vdd} {tstandby} {vdd} {tstandby+50p} 0)

* reference running through a source impedance and kit buffers, since the logic runs on it in standby
vrefsrc refsrc 0 pulse(0 {vdd} {tdelay} 100p 100p {tref/2-100p} {tref})
rrefsrc refsrc refin 50
xrefa refin bench_gnd bench_gnd bench bench refb sky130_fd_sc_hd__inv_2
xrefb refb bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_4

* logic clock from the logic's divide-by-two, rising tclkq after every second reference edge
vclksrc clksrc 0 pulse({vdd} 0 {tdelay+tclkq} 100p 100p {tref-100p} {2*tref})
rclksrc clksrc clkin 50
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

xpll ref band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ bias_en en cp_en preset pfd_rst_n div_rst_n out_en clk_logic
+ clk_out fb q4 q8 amp_high vctrl_high vctrl_low vctrl phase_high vdd 0 pll_analog
cout clk_out 0 20f

* logic input on phase_high
xphase_load phase_high bench_gnd bench_gnd bench bench phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f

* vctrl held at 0.85 V by a source
vhold vctrl 0 0.85

* start-up kick of the tank
ikick xpll.outp xpll.outn pulse(0 1m 0 20p 20p 100p 1)

.option rshunt=1e12

.control
set num_threads=1
save i(vdd)

* 10 ps is enough here, since no frequency is read
foreach state 1 0
  alterparam biason = $state
  reset
  tran 10p $&const.tstop 0 10p
  meas tran supply_a avg i(vdd) from=$&const.tfrom to=$&const.tstop
  let end_s = time[length(time) - 1]
  if end_s < 0.999 * const.tstop
    echo "Error: the run with bias_en $state stopped at $&end_s s"
    quit 1
  end
  let power_uw = -supply_a * 1e6 * const.supply
  if $state = 1
    echo standby_uw = $&power_uw
  else
    echo off_uw = $&power_uw
  end
  destroy all
end
.endc
.end
