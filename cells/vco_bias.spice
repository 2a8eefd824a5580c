* vco_bias: beta-multiplier bias with start-up
.subckt vco_bias en iref vbn vbs istr vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08

* pmos mirror, 6 um / 0.75 um fingers at about 10 ua each
xmirror1 mid1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.7
xmirror2 mid2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.7

* cascodes, wide for a low v_sg at ff_hot
xcasp1 ncas pcas mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.75 nf=4 ad=9.28 as=13.9 pd=1.16 ps=33.7
xcasp2 pgate pcas mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.75 nf=4 ad=9.28 as=13.9 pd=1.16 ps=33.7
xrcasp pgate pcas vss sky130_fd_pr__res_high_po w=1 l=20 $ 0.28 v at tt, covers cascode body effect

* nmos side
xrcasn ncas ngate vss sky130_fd_pr__res_high_po w=1 l=18 $ keeps wide device out of triode
xcasn1 ngate ncas foot1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xcasn2 pcas ncas foot2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2
xnarrow foot1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ standard vt, 1x
xwide foot2 ngate degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2 $ low vt, 2x

* The resistor sees the threshold difference of the two flavours plus a share of overdrive.
* Two fingers of lvt against one of standard vt leave the current flat over temperature.
xrloop degen vss vss sky130_fd_pr__res_high_po w=1 l=11.1 $ sets iref near 100 ua at tt

* iref, 10 fingers of 6.36 um, 6% over the loop's mirror for swing at hot corners with high resistance
xiref iref_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=63.6 l=0.75 nf=10 ad=9.22 as=11.0 pd=2.9 ps=16.2
xirefc iref pcas iref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=169.6 l=0.75 nf=10 ad=24.6 as=29.5 pd=2.9 ps=37.4

* istr, 2 fingers
xistr istr_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xistrc istr pcas istr_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.75 nf=2 ad=4.64 as=9.28 pd=0.58 ps=33.2

* vbn replica, 11 fingers, scaled with iref
xrep rep_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.75 nf=11 ad=11.0 as=11.0 pd=9.48 ps=9.48
xrepc vbn pcas rep_mid vdd sky130_fd_pr__pfet_01v8_lvt w=186.6 l=0.75 nf=11 ad=29.5 as=29.5 pd=19.5 ps=19.5

* one pair finger at the pair's 22 ua/um; narrower fingers read 20 to 65 mv high
xreplica vbn vbn vbs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ runs at 1.1 iref
xrrep vbs vss vss sky130_fd_pr__res_high_po w=1 l=6.4 $ 0.25 v tail-drain target with the replica at half the pair density

* enable switches
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoffv vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* The pull-up of the sense node is cut by ncas itself once the loop runs, so the start-up
* draws no current after start. Its standard-vt device stays below threshold up to 1.98 v.
xsenp sense_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1 ps=1
xsenq sense ncas sense_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1 ps=1
xsenn sense ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ releases late in the rise
xsenoff sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1 ps=1
xkick pgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1 ps=1

.ends vco_bias
