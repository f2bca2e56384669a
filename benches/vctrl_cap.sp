Capacitance on vctrl from a charge step, loop blocks attached
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_analog.spice

.param band=13 trim=4 qstep=100f tstep=14n trelease=8n tref=8n tclkq=0.4n
.csparam tstop={tstep+5n}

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

* controls, detector and divider held in reset, pump enabled and idle
vbiasen bias_en 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
vcpen cp_en 0 {vdd}
vpfdrst pfd_rst_n 0 0
vdivrst div_rst_n 0 0
vouten out_en 0 {vdd}

* reference input idle through its buffers
vrefsrc refin 0 0
xrefa refin bench_gnd bench_gnd bench bench refb sky130_fd_sc_hd__inv_2
xrefb refb bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_4

* logic clock running as in lock, rising tclkq after every second edge of a reference at multiples of tref
vclksrc clksrc 0 pulse({vdd} 0 {tclkq} 100p 100p {tref-100p} {2*tref})
rclksrc clksrc clkin 50
xclk clkin bench_gnd bench_gnd bench bench clk_logic sky130_fd_sc_hd__inv_2

xpll ref band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ bias_en en cp_en preset pfd_rst_n div_rst_n out_en clk_logic
+ clk_out fb q4 q8 amp_high vctrl_high vctrl_low vctrl phase_high vdd 0 pll_analog
cout clk_out 0 20f

* logic input on phase_high
xphase_load phase_high bench_gnd bench_gnd bench bench phase_high_b sky130_fd_sc_hd__inv_1
cwire_phase_high phase_high 0 5f

* charge step, qstep over 1 ns
istep 0 vctrl pulse(0 {qstep/1n} {tstep} 10p 10p {1n-10p} 1)

* filter alone for its element values, 1 GOhm for a DC path
iac 0 lfin dc 0 ac 1
rdc lfin 0 1g
xlfa lfin 0 loop_filter

* start-up kick of the tank
ikick xpll.outp xpll.outn pulse(0 1m 0 20p 20p 100p 1)

* A 1 TOhm shunt on every node lets the operating point converge at ff, where it hung
* without one. It leaks under 2 pA from vctrl.
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* filter elements from the admittance at 10 kHz and 1 GHz
ac lin 1 10k 10k
let c_total = imag(1 / v(lfin)) / (2 * pi * 1e4)
echo filter_c_total_f = $&c_total
ac lin 1 1g 1g
let y = 1 / v(lfin)
let resistance_ohm = 1 / real(y)
let filter_c2_f = imag(y) / (2 * pi * 1e9)
echo resistance_ohm = $&resistance_ohm
echo filter_c2_f = $&filter_c2_f

* charge step with the oscillator running, at 10 ps since no frequency is read;
* 5 ps gave C2 within 0.1 % at tt, ss and ff
save v(vctrl) v(xpll.xfilter.zero)
tran 10p $&const.tstop 0 10p
wrdata step.txt v(vctrl) v(xpll.xfilter.zero)
let step_end_s = time[length(time) - 1]
echo step_end_s = $&step_end_s
echo step_stop_s = $&const.tstop
.endc
.end
