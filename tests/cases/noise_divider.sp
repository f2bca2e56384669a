Resistor divider noise, generator of noise_divider.raw
* Run in tests/cases with ngspice -b noise_divider.sp. The output noise is that of 1 kOhm in
* parallel with 3 kOhm, 4kT times 750 Ohm at 27 C, split between the two resistors as 3 to 1.
.subckt load a b
rload a b 3k
.ends
vin a 0 dc 0 ac 1
rtop a b 1k
xload b 0 load
.control
set num_threads=1
noise v(b) vin dec 1 1e3 1e6 1
setplot noise1
write noise_divider.raw
.endc
.end
