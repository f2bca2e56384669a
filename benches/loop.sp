Whole loop on transistors from preset codes and vctrl
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_analog.spice

.param band=13 trim=4 vpre=0.85 tref=8n trelease=30n tclkq=0.4n tdelay=1.2n tstop=500n
.csparam tstop={tstop}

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

* controls, logic stand-ins
vbiasen bias_en 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vcpen cp_en 0 {vdd}
vpfdrst pfd_rst_n 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
vdivrst div_rst_n 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
vouten out_en 0 {vdd}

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

* vctrl preset away from vmid
* The pump's preset switch can only give vmid, so the filter's two capacitor nodes start
* at vpre by initial conditions instead, with the switch open and the detector in reset.
.ic v(vctrl)={vpre} v(xpll.xfilter.zero)={vpre}

* start-up kick of the tank
ikick xpll.outp xpll.outn pulse(0 1m 0 20p 20p 100p 1)

* A 1 TOhm shunt on every node lets the operating point converge at ff, where it hung
* without one. It leaks under 2 pA from vctrl.
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) i(vdd) v(xpll.outp) v(xpll.outn)
tran 5p $&tstop 0 5p
wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd) v(xpll.outp) v(xpll.outn)
let loop_end_s = time[length(time) - 1]
echo loop_end_s = $&loop_end_s
.endc
.end
