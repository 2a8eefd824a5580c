* vco_core: gm cell, varactors, bank and supply decoupling
.include vco_gm.spice
.include vco_var.spice
.include vco_bank.spice

.subckt vco_core outp outn vtune band0 band1 band2 iref vbn istr vdd vss
xgm outp outn iref vbn vdd vss vco_gm
xvar outp outn vtune istr vdd vss vco_var
xbank outp outn band0 band1 band2 vdd vss vco_bank

* supply decoupling, mos gate on vdd
xdec1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdec2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdec3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdec4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads, tank routing until extraction
cwirep outp vss 25f
cwiren outn vss 25f
cwirepn outp outn 5f
.ends vco_core
