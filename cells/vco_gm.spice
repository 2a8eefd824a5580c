* vco_gm: complementary cross-coupled gm cell with tail mirror
.subckt vco_gm outp outn iref vbn vdd vss

* pmos pair, 0.17 V overdrive at ss_cold
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* nmos pair, 21.9 uA/um at tt
xmn1 outp gaten1 tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmn2 outn gaten2 tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* gate coupling
xcc1 gaten1 outn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcc2 gaten2 outp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* gate bias from vbn
* keep R above 12 kohm at the low corner and R times the coupling MIM under 5 ns at the high one, because a slower gate bias can squegg
xrb1 vbn gaten1 vss sky130_fd_pr__res_high_po w=0.35 l=13.1
xrb2 vbn gaten2 vss sky130_fd_pr__res_high_po w=0.35 l=13.1

* tail, vdsat 0.12 V at 3.5 mA; 84 fingers keep 6 mA of ceiling at ss_hot while oscillating
xmt tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=924 l=0.5 nf=84 ad=135.72 as=135.72 pd=960.68 ps=960.68

* tail reference
* one finger against the tail's 84 gives the ceiling; vco_amp steers iref down from it
* the ratio reads near 75, not 84, because the tail drain sits at 0.25 V and the diode's near 0.74 V
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* tail gate filter, about 14 ns with the tail gate
xrf iref tailgate vss sky130_fd_pr__res_high_po w=0.35 l=3.45
xcf tailgate vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends vco_gm
