* Tank coil pi model

* Q check, as run by benches/cells/vco_coil_q.sp:
*   xl a b 0 coil
*   iin b a dc 0 ac 1
*   ac lin 1 4e9 4e9
*   q = imag(v(a,b)) / real(v(a,b))

.subckt coil outp outn vss

* series branch, 1.5 nH differential
lseries outp mid 1.5n
rseries mid outn 3.12

* substrate branch each side
coxp outp subp 40f
rsubp subp vss 400
coxn outn subn 40f
rsubn subn vss 400

.ends coil
