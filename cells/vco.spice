* vco: core, bias and inductor
.subckt vco outp outn vtune band0 band1 band2 en vdd vss
xcore outp outn vtune band0 band1 band2 en iref vbn istr vdd vss vco_core
xbias en iref vbn istr vdd vss vco_bias
xind outp outn ct vss vco_ind
.ends vco
