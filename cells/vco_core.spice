* vco_core: gm cell, varactors, bank, amplitude loop and supply decoupling
.include vco_gm.spice
.include vco_var.spice
.include vco_bank.spice
.include vco_amp.spice

.subckt vco_core outp outn vtune band0 band1 band2 en aac iref vbn vbs istr vdd vss
xgm outp outn iref vbn vdd vss vco_gm
xvar outp outn vtune istr vdd vss vco_var
xbank outp outn band0 band1 band2 en vdd vss vco_bank
xamp outp outn aac en iref vbn vbs vdd vss vco_amp

* supply decoupling, about 20 pF of nmos gate on vdd
* l 1 um keeps the channel's rc near 3 ps, short against the 2f ripple
xdec1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec9 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec10 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec11 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xdec12 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
.ends vco_core
