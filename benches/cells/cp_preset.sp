* cp preset of vctrl to vmid and standby current
* The pump drives the loop filter from 0 V with preset high and the detector idle. Then
* en is taken low and the supply current of pump and bias is read.

vsup vdd 0 {vdd}
vbias_en ben 0 {vdd}
ven en 0 PWL(0 {vdd} 4u {vdd} 4.01u 0)
vpre preset 0 PWL(0 0 0.1u 0 0.11u {vdd} 3.5u {vdd} 3.51u 0)
xbias icp idiv idet ibias_vco vmid vref vlo vhi vb1 vb2 vb3 ben vdd 0 bias
xddiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
xddet idet idet 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1

* detector outputs idle, through kit inverters
vlow lo 0 0
vhigh hi 0 {vdd}
xiup hi 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiupb lo 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xidn hi 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb lo 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

xcp up upb dn dnb icp preset vmid en vctrl vdd 0 cp
xlf vctrl 0 loop_filter

.ic v(vctrl)=0 v(xlf.zero)=0

.control
set num_threads=1
echo "cp_preset: preset from 0.1 us to 3.5 us, en low at 4 us"
tran 2n 5u
meas tran vctrl_preset_v find v(vctrl) at=3.4u
meas tran vmid_v find v(vmid) at=3.4u
meas tran t_settle when v(vctrl)=0.8 rise=1
meas tran vctrl_hold_v find v(vctrl) at=3.9u
meas tran i_on_ua avg i(vsup) from=3.6u to=3.9u
meas tran i_off_ua avg i(vsup) from=4.5u to=5u
let preset_error_mv = 1e3 * (vctrl_preset_v - vmid_v)
let preset_time_us = 1e6 * (t_settle - 0.1u)
let i_pump_bias_ua = -1e6 * i_on_ua
let i_pump_off_ua = -1e6 * i_off_ua
let hold_drift_mv = 1e3 * (vctrl_hold_v - vctrl_preset_v)
echo "preset_error_mv = $&preset_error_mv"
echo "preset_time_us = $&preset_time_us"
echo "hold_drift_mv = $&hold_drift_mv"
echo "i_pump_bias_ua = $&i_pump_bias_ua"
echo "i_pump_off_ua = $&i_pump_off_ua"
.endc
.end
