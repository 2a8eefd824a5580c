* vco: core, bias and inductor
.subckt vco outp outn vtune band0 band1 band2 en aac vdd vss
xcore outp outn vtune band0 band1 band2 en aac iref vbn vbs istr vdd vss vco_core
xbias en iref vbn vbs istr vdd vss vco_bias
xind outp outn ct vss vco_ind
.ends vco
