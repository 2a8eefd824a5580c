* vco_bank: three binary-weighted switched mim bits built from one lsb cell
.subckt vco_bank_cell outp outn gate pull vss
* mim of about 330 fF per side, bottom plate (second terminal) on the switch
* 11.85 um left band 0 near 2.31 ghz at ff_cold once the loop held the swing near 1.8 vpp
xcp outp left sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xcn outn right sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* about 9 ohm on, for q above 40 at ss_hot
xsw left gate right vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=18 ad=15.66 as=17.4 pd=113.22 ps=125.8

* plate bias, near 1 v when off and at vss when on
xrl left pull vss sky130_fd_pr__res_high_po w=0.35 l=52.71
xrr right pull vss sky130_fd_pr__res_high_po w=0.35 l=52.71
.ends vco_bank_cell

.subckt vco_bank outp outn band0 band1 band2 en vdd vss

* band0, one cell
* nand with en, so a disabled core leaves every divider at vss and every switch on
xi0n gate0 band0 stack0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe0n stack0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0p gate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe0p gate0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0n drive0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0p drive0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the divider keeps an off switch below 1.8 v from gate to drain at the swing peak
xr0t drive0 pull0 vss sky130_fd_pr__res_high_po w=0.35 l=170.83
xr0b pull0 vss vss sky130_fd_pr__res_high_po w=0.35 l=213.79
xcell1 outp outn gate0 pull0 vss vco_bank_cell

* band1, two cells
xi1n gate1 band1 stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1n stack1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p gate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1p gate1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n drive1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p drive1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1t drive1 pull1 vss sky130_fd_pr__res_high_po w=0.35 l=170.83
xr1b pull1 vss vss sky130_fd_pr__res_high_po w=0.35 l=213.79
xcell2 outp outn gate1 pull1 vss vco_bank_cell
xcell3 outp outn gate1 pull1 vss vco_bank_cell

* band2, four cells
xi2n gate2 band2 stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2n stack2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p gate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2p gate2 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n drive2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p drive2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2t drive2 pull2 vss sky130_fd_pr__res_high_po w=0.35 l=170.83
xr2b pull2 vss vss sky130_fd_pr__res_high_po w=0.35 l=213.79
xcell4 outp outn gate2 pull2 vss vco_bank_cell
xcell5 outp outn gate2 pull2 vss vco_bank_cell
xcell6 outp outn gate2 pull2 vss vco_bank_cell
xcell7 outp outn gate2 pull2 vss vco_bank_cell
.ends vco_bank
