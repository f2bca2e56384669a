Divide-by-two standby current and wake
.param fin=4e9 vcm=0.7 apk=0.45
.option method=trap

* supply, enable low until 3 ns
vsupply vdd 0 {vdd}
venable en 0 pwl(0 0 3n 0 3.05n {vdd})

* tank running throughout, 25 ohm per side
vtankp tankp 0 sin({vcm} {apk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {apk} {fin} 0 0 180)
rtankp tankp inp 25
rtankn tankn inn 25

* ideal 50 uA into ibias, fed from ground so it stays out of the supply current
ibias 0 ibias 50u
xbias ibias bias en vdd 0 div2_bias
xdiv inp inn outp outn bias vdd 0 div2

* cml2cmos input, 10 fF per side
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1
echo running standby then wake at 4 GHz input
tran 5p 17n 0 5p

* standby figures over 1 to 3 ns
let iavg = 0
let vbias = 0
let vout = 0
meas tran iavg avg i(vsupply) from=1n to=3n
meas tran vbias avg v(bias) from=1n to=3n
meas tran vout max v(outp) from=1n to=3n
let i_standby_ua = -iavg * 1e6
echo i_standby_ua = $&i_standby_ua
echo standby_bias_v = $&vbias
echo standby_out_max_v = $&vout

* first output edge after wake, then 20 output cycles from 6 ns
let vdout = v(outp) - v(outn)
let vdin = v(inp) - v(inn)
let twake = -1
let tout2 = -1
let tin1 = -1
let tin2 = -1
meas tran twake when vdout=0 cross=1 td=3n
meas tran tout2 when vdout=0 rise=21 td=6n
meas tran tin1 when vdin=0 rise=1 td=6n
meas tran tin2 when vdin=0 rise=41 td=6n
let tout1 = -1
meas tran tout1 when vdout=0 rise=1 td=6n
if twake > 0 and tout2 > tout1 and tout1 > 0 and tin2 > tin1 and tin1 > 0
  let wake_ns = (twake - 3e-9) * 1e9
  let wake_div2_ratio = (tout2 - tout1) / 20 / ((tin2 - tin1) / 40)
else
  let wake_ns = -1
  let wake_div2_ratio = 0
end
echo wake_ns = $&wake_ns
echo wake_div2_ratio = $&wake_div2_ratio
.endc
.end
