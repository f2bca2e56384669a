Whole loop on transistors through standby and wake
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_analog.spice

.param band=13 trim=4 vpre=0.85 tref=8n tdelay=5n tclkq=0.4n trelease=20n tstandby=73.4n twake=121.4n
.param trewake=393.4n tstop=1u tedge=50p tfirst=600n tcheck=64n hold=20 ppm=90
.csparam tstop={tstop} tfirst={tfirst} tcheck={tcheck} tref={tref} half={vdd/2} hold={hold} ppm={ppm}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vbenchgnd bench_gnd 0 0

* code bits, held through standby
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* controls, logic stand-ins
* The first release sits one divider latency before a reference edge, so the run starts in lock.
* Standby and the wake then follow the logic: one register on the reference falling edge drops
* en, cp_en, pfd_rst_n and div_rst_n together, out_en falls a logic cycle later, en rises on the
* wake, and cp_en, pfd_rst_n and div_rst_n rise together 17 logic cycles after en.
vbiasen bias_en 0 {vdd}
vpreset preset 0 0
ven en 0 pwl(0 {vdd} {tstandby} {vdd} {tstandby+tedge} 0 {twake} 0 {twake+tedge} {vdd})
vcpen cp_en 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd} {tstandby} {vdd} {tstandby+tedge} 0
+ {trewake} 0 {trewake+tedge} {vdd})
vpfdrst pfd_rst_n 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd} {tstandby} {vdd} {tstandby+tedge} 0
+ {trewake} 0 {trewake+tedge} {vdd})
vdivrst div_rst_n 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd} {tstandby} {vdd} {tstandby+tedge} 0
+ {trewake} 0 {trewake+tedge} {vdd})
vouten out_en 0 pwl(0 {vdd} {tstandby+tref*3/2} {vdd} {tstandby+tref*3/2+tedge} 0)

* reference through a source impedance and kit buffers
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

* vctrl at the lock point by initial conditions, with the detector in reset
.ic v(vctrl)={vpre} v(xpll.xfilter.zero)={vpre}

* start-up kicks of the tank, at power-up and on the wake
* A tank that has rested at its DC point does not start in a noiseless transient, so the
* wake gets the same 100 fC kick as every oscillator start of the benches.
ikick xpll.outp xpll.outn pulse(0 1m 0 20p 20p 100p 1)
ikickwake xpll.outp xpll.outn pulse(0 1m {twake} 20p 20p 100p 1)

* A 1 TOhm shunt on every node lets the operating point converge at ff, as in the loop deck.
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) i(vdd) v(phase_high) v(xpll.outp) v(xpll.outn)

* Stop once hold successive fb periods near the end are all within ppm of the reference period.
* The check runs every tcheck from tfirst on, and the run ends at tstop without it. Its window
* starts hold + 4 reference periods back, so that a slow fb still has hold + 1 edges in it,
* because a measure that runs out of edges stops the run with an error.
let checkpoint = const.tfirst
let locked = 0
stop when time > $&checkpoint
tran 5p $&const.tstop 0 5p
while time[length(time) - 1] < 0.9999 * const.tstop
  let from = time[length(time) - 1] - (const.hold + 4) * const.tref
  let good = 0
  let rise = 1
  while rise <= const.hold
    let next = rise + 1
    let period = -1
    meas tran period trig v(fb) val=$&const.half rise=$&rise td=$&from targ v(fb) val=$&const.half rise=$&next td=$&from
    if abs(period - const.tref) < 1e-6 * const.ppm * const.tref
      let good = good + 1
    end
    let rise = rise + 1
  end
  if good = const.hold
    let locked = 1
    break
  end
  delete all
  let checkpoint = checkpoint + const.tcheck
  stop when time > $&checkpoint
  resume
end
wrdata wake.txt v(ref) v(fb) v(vctrl) i(vdd) v(phase_high) v(xpll.outp) v(xpll.outn)
let wake_end_s = time[length(time) - 1]
echo wake_end_s = $&wake_end_s
echo wake_stopped_in_lock = $&locked
.endc
.end
