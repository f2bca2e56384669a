Tank coil quality factor at 4 GHz
.include spice/coil.spice

xcoil a b 0 coil
iin b a dc 0 ac 1

.control
set num_threads=1
ac lin 1 4e9 4e9
let z = v(a,b)
let q_4ghz = real(imag(z) / real(z))
let l_eff_nh = real(imag(z) / (2 * pi * 4e9) * 1e9)
print q_4ghz l_eff_nh
.endc
.end
