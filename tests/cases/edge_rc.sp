RC step for the edge jitter tests
* A 10 kOhm resistor charges 10 fF from a 1 V step; the output crosses 0.5 V 69 ps after the
* step. The node holds kT/C of noise, so the crossing moves by sqrt(kT/C) over the slope there,
* 5 V/ns: 129 fs rms at 27 C.

vsup vdd 0 1
vsrc src 0 pulse(0 1 1n 1p 1p 0.5n 1n)
r1 src out 10k
c1 out 0 10f

* noise
