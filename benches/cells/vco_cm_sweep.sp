VCO core common mode against forced differential voltage
.param trim=4 reference=50e-6

vsup vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* tail reference at the bias block's ibias_vco, which the blocks bench reads from bias_levels.sp
* With the bias block in the deck its loops need gmin stepping at every point of a DC sweep,
* which costs about 200 times the run time.
iref ibias_vco 0 dc {reference}
xcore outp outn trim3 trim2 trim1 trim0 ibias_vco en vdd 0 vco_core

* A forced current finds several solutions past the pair's peak current and jumps between
* them, so the differential voltage is forced instead and the common mode is left free.
vforce outp outn dc 0

* Hold the tank midpoint and the tail node for the held sweeps. Each is tied through a
* resistor that is 1 TOhm in the free sweep and 1 mOhm in the held ones.
emid mid outn outp mid 1
rhold mid held 1e12
vhold held 0 dc 0.7
rtop xcore.top topforce 1e12
vtop vdd topforce dc 0

* At 4 GHz the PMOS gates follow the opposite tank node through their coupling capacitors
* about their own DC level, so the held sweeps drive them as gbias -+ alpha vd / 2. alpha
* and gbias are measured below; the resistors are 1 TOhm in the free sweep.
vgbias gbias 0 dc 0
egp1 gp1force gbias outp outn -0.5
egp2 gp2force gbias outp outn 0.5
rgp1 xcore.gp1 gp1force 1e12
rgp2 xcore.gp2 gp2force 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate bias at rest, before any sweep
op
let gate_bias_v = v(xcore.vbp)
set gate_bias_v = $&gate_bias_v

* coupling of the tank to the PMOS gates at 4 GHz, gates free
alter vforce ac = 1
ac lin 1 4e9 4e9
let gate_coupling = real(v(xcore.gp2) - v(xcore.gp1))
echo gate_coupling = $&gate_coupling
set gate_coupling = $&gate_coupling
alter vforce ac = 0

* sweep with the common mode, tail and gates free
dc vforce -1.6 1.6 10m
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata cm_sweep.txt vd vcm
let vd_max_v = vecmax(vd)
let vd_min_v = vecmin(vd)
meas dc vcm_zero_v find vcm when vd=0
meas dc vtop_zero_v find v(xcore.top) when vd=0
echo vd_max_v = $&vd_max_v
echo vd_min_v = $&vd_min_v
echo vcm_zero_v = $&vcm_zero_v
echo vtop_zero_v = $&vtop_zero_v
echo gate_bias_v = $gate_bias_v

* drive the gates as the coupling does from here on
let gain_p1 = -$gate_coupling / 2
let gain_p2 = $gate_coupling / 2
alter egp1 gain = $&gain_p1
alter egp2 gain = $&gain_p2
alter vgbias dc = $gate_bias_v
alter rgp1 = 1e-3
alter rgp2 = 1e-3

* tail current against the tail node, with the pairs fed from the forcing source
alter rhold = 1e-3
alter rtop = 1e-3
alter vforce dc = 0
dc vtop 0 1.2 10m
let iref = -i(vsup)[0] - i(vtop)[0]
set iref = $&iref
let vtail = v(xcore.top)
let itail = -i(vsup) - i(vtop) - iref
wrdata cm_tail.txt vtail itail

* pair currents over the differential voltage and the held common mode, at tail levels
* 0.1 to 1.2 V below vdd. The PMOS gates no longer follow the tank's common mode, so the
* PMOS current needs the tail level as a third axis. The grid stops at 1.3 V of vd and 0.3
* to 1.1 V of common mode because every point needs gmin stepping at ff.
unset appendwrite
setplot const
let held_points = 0
foreach drop 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vtop dc = $drop
  dc vforce -1.3 1.3 20m vhold 0.3 1.1 20m
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let vtail = v(xcore.top)
  let ipmos = -i(vsup) - $iref
  let inmos = ipmos - i(vhold)
  wrdata cm_pairs.txt vd vcm vtail inmos ipmos
  set appendwrite
  let const.held_points = const.held_points + length(vd)
end
echo held_points = $&const.held_points
.endc
.end
