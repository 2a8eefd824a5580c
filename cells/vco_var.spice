* vco_var: mirrored inversion-mode pfet varactor pairs with a shifted low-end feed
.subckt vco_var outp outn vtune istr vdd vss

* every unit is a pfet_01v8 of w 96 l 0.25 (cmax about 205 fF) between two
* coupling mims of about 210 fF, so the oxide sees about half the tank swing.
* the mim bottom plate faces the varactor, where its load adds to the division.

* low-end pairs: gate at tap3 (0.3 v), channel from the shifted feed
xc1pg outp gate1p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc1pc outn chan1p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm1p chan1p gate1p chan1p chan1p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr1pg tap3 gate1p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr1pc feed chan1p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc1ng outn gate1n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc1nc outp chan1n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm1n chan1n gate1n chan1n chan1n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr1ng tap3 gate1n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr1nc feed chan1n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

xc2pg outp gate2p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc2pc outn chan2p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm2p chan2p gate2p chan2p chan2p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr2pg tap3 gate2p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr2pc feed chan2p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc2ng outn gate2n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc2nc outp chan2n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm2n chan2n gate2n chan2n chan2n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr2ng tap3 gate2n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr2nc feed chan2n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

* mid pairs: gate at tap1 (about 40 mv, enough for a railed vtune at ss_cold), channel at the clamped tuning node
xc3pg outp gate3p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc3pc outn chan3p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm3p chan3p gate3p chan3p chan3p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr3pg tap1 gate3p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr3pc tclamp chan3p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc3ng outn gate3n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc3nc outp chan3n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm3n chan3n gate3n chan3n chan3n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr3ng tap1 gate3n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr3nc tclamp chan3n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

xc4pg outp gate4p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc4pc outn chan4p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm4p chan4p gate4p chan4p chan4p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr4pg tap1 gate4p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr4pc tclamp chan4p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc4ng outn gate4n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc4nc outp chan4n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm4n chan4n gate4n chan4n chan4n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr4ng tap1 gate4n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr4nc tclamp chan4n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

xc5pg outp gate5p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc5pc outn chan5p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm5p chan5p gate5p chan5p chan5p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr5pg tap1 gate5p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr5pc tclamp chan5p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc5ng outn gate5n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc5nc outp chan5n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm5n chan5n gate5n chan5n chan5n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr5ng tap1 gate5n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr5nc tclamp chan5n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

* high-end pairs: gate at tap5 (0.56 v, high enough for a railed vtune at ff_cold), channel at vtune
xc6pg outp gate6p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc6pc outn chan6p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm6p chan6p gate6p chan6p chan6p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr6pg tap5 gate6p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr6pc vtune chan6p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc6ng outn gate6n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc6nc outp chan6n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm6n chan6n gate6n chan6n chan6n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr6ng tap5 gate6n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr6nc vtune chan6n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

xc7pg outp gate7p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc7pc outn chan7p sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm7p chan7p gate7p chan7p chan7p sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr7pg tap5 gate7p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr7pc vtune chan7p vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xc7ng outn gate7n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xc7nc outp chan7n sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xm7n chan7n gate7n chan7n chan7n sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xr7ng tap5 gate7n vss sky130_fd_pr__res_high_po w=0.35 l=15.13
xr7nc vtune chan7n vss sky130_fd_pr__res_high_po w=0.35 l=15.13

* gate bias string, about 10 uA of istr through the diode and 10 uA down the taps
xmd istr istr vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xra istr tap5 vss sky130_fd_pr__res_high_po w=0.35 l=9.36
xrb tap5 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=26.27
xrc tap3 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=27.63
xrd tap1 vss vss sky130_fd_pr__res_high_po w=0.35 l=3.6

* feed current, a copy of the diode current
xmm mirror istr vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpm feed mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* shifted feed, vtune plus |vgs| of an lvt follower in its own well
* the offset tracks the pfet threshold, so the low-end pairs keep their step
* near vtune 0.4 v at every corner. vtune only sees a gate here.
xsf vss vtune feed feed sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* clamp follower on the diode gate holds the feed near 1.3 v at the top of the
* tuning range, so the low-end oxide stays below 1.98 v at the largest swing
xcl vss istr feed feed sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* clamped tuning node for the mid pairs
* their gates sit near vss, where a railed vtune would put its whole value on
* the oxide. the native follower passes vtune up to about 1.45 v (ff_cold) to
* 1.5 v (ss_cold) and then stops, and vtune only feeds the few tens of na of
* the sink. its negative vgs rises with temperature and offsets the fall of
* the pfet threshold in hold.
xpass vtune hold tclamp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 tclamp istr sinkmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink2 sinkmid istr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower gate at istr plus a pfet vgs, about 0.15 ua
xhsrc hold mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold vss istr hold hold sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bias decoupling
xdfeed feed vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdtap3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdtap5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdistr istr vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends vco_var
