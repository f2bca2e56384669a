* loop_filter element values from its admittance
* An AC current drives vctrl. At 1 GHz the series branch reads as R alone, and at 10 kHz
* the whole admittance is C1 plus C2.

iin 0 vctrl DC 0 AC 1
xlf vctrl 0 loop_filter
vsup vdd 0 {vdd}

.control
set num_threads=1
echo "loop_filter: admittance at 10 kHz and 1 GHz"
ac lin 1 10k 10k
let ylow = 1 / v(vctrl)
let c_total = imag(ylow) / (2 * pi * 1e4)
ac lin 1 1g 1g
let yhigh = 1 / v(vctrl)
let r_kohm = 1e-3 / real(yhigh)
let c2_pf = 1e12 * imag(yhigh) / (2 * pi * 1e9)
let c1_pf = 1e12 * ac1.c_total - c2_pf
let f_zero_khz = 1e-3 / (2 * pi * r_kohm * 1e3 * c1_pf * 1e-12)
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "f_zero_khz = $&f_zero_khz"
.endc
.end
