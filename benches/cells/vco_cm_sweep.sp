VCO core common mode against forced differential voltage
.param trim=4

vsup vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

xcore outp outn trim3 trim2 trim1 trim0 en vdd 0 vco_core

* A forced current finds several solutions past the pair's peak current and jumps between
* them, so the differential voltage is forced instead and the common mode is left free.
vforce outp outn dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vforce -1.6 1.6 10m
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata cm_sweep.txt vd vcm

* report the reach and the centre of the curve
let vd_max_v = vecmax(vd)
let vd_min_v = vecmin(vd)
meas dc vcm_zero_v find vcm when vd=0
echo vd_max_v = $&vd_max_v
echo vd_min_v = $&vd_min_v
echo vcm_zero_v = $&vcm_zero_v
.endc
.end
