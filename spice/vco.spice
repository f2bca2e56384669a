* LC VCO, core with tank

.subckt vco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias_vco en vdd vss

xcore outp outn trim3 trim2 trim1 trim0 ibias_vco en vdd vss vco_core
xbank outp outn band4 band3 band2 band1 band0 vdd vss vco_bank
xvar outp outn vctrl vb1 vb2 vb3 vss vco_varactor
xcoil outp outn vss coil

* estimated tank wire load, coil and bank runs
cwirep outp vss 20f
cwiren outn vss 20f

.ends vco
