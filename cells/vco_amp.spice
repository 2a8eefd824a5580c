* vco_amp: peak detector, set point, integrator and tail steering
.subckt vco_amp outp outn aac en iref vbn vbs vdd vss

* mode logic
xaacp aacb aac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaacn aacb aac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdp1 hold aac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdp2 hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdn1 hold aac holdmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdn2 holdmid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref to vss while en is low
* with one reference finger against 84 tail fingers, leakage into iref at
* ff_hot would otherwise leave the tail drawing about 1 ua with en low
xirefoff iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit current, iref/66, about 1.6 ua at tt
* one-eleventh copies of the reference diode and of the steered fingers add up
* to iref/11 at any steering. a copy of the string diode spread 3 to 1 over the corners
xcopyd pbias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopys pbias iref branch vss sky130_fd_pr__nfet_01v8 w=18.2 l=0.5 nf=1 ad=5.278 as=5.278 pd=36.98 ps=36.98
* the clamp and the open-loop finger also take iref, so they are copied in too;
* without them the clamp lowered its own threshold and latched the tail low
xcopyc pbias clampd vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.5 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xcopyhsw pbias aacb copyhalf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopyh copyhalf iref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=26.58 ps=26.58
* en low ties pbias to vdd, because leakage into iref at ff_hot otherwise kept
* every copy at a fraction of a unit, 3.2 ua in all
xpboff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnbias nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector gate bias, one unit on a diode above about 0.45 v
xpgate vgb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdgate vgb vgb vgr vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgate vgr vss vss sky130_fd_pr__res_high_po w=0.35 l=280

* detector
* each tank node sees the 8 ff mim in series with about 4 ff of follower gate,
* resistor and gate wiring, about 3 ff, plus the top plate's wire to the tank
* bus. the kit's mim has no bottom-plate capacitance, so the bottom plate goes
* on the gate side, where its estimated 1 to 2 ff only lowers the coupling;
* about 6 ff a side in all, against 15 ff allowed
xcdp gatep outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcdn gaten outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xrdp vgb gatep vss sky130_fd_pr__res_high_po w=0.35 l=43
xrdn vgb gaten vss sky130_fd_pr__res_high_po w=0.35 l=43
xfp vdd gatep vpeak vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn vdd gaten vpeak vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp vpeak nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdpk vpeak vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* replica, both followers' width at rest
xcdr gaterep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xrdr vgb gaterep vss sky130_fd_pr__res_high_po w=0.35 l=43
xfr vdd gaterep vfloor vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsinkr vfloor nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xholdfl vfloor vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* set point and overload threshold, taps on a string from vgb to vfloor
* the string spans the replica's gate-source voltage, which falls when hot as the
* detector's gain does. a unit current times a resistor rose 28 percent at ff_hot
* xpset puts the string's one unit back into vgb
* the drawn follower gates carry 8 to 12 fF of wiring, which lowers the detector's
* slope to about two thirds of the schematic's, so the set point sits two thirds as high
* the clamp tap stays near 0.29 v above the set point: at 0.15 v the clamp took a
* quarter of iref in regulation on the extracted core, and its gate node crept for 200 ns
* vset sits 53 um up from vfloor; at 58 um the loop with its window regulated about 5% higher,
* and at 55 um ss at -40 c with res and cap low reached 2.02 vpp
* vhigh and vlow bound the window outside which the integrator is driven hard; vhigh sits
* about 20 mv of detector error above the set point, clear of the comparator and transconductor
* offsets, and vlow near 0.9 vpp of swing
xpset vgb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtop vgb vclamp vss sky130_fd_pr__res_high_po w=0.35 l=181.6
xrclamp vclamp vhigh vss sky130_fd_pr__res_high_po w=0.35 l=142
xrhigh vhigh vset vss sky130_fd_pr__res_high_po w=0.35 l=10
xrlow vset vlow vss sky130_fd_pr__res_high_po w=0.35 l=30
xrfloor vlow vfloor vss sky130_fd_pr__res_high_po w=0.35 l=23
xcset vset vfloor sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* transconductor, one unit a side, about 24 micro siemens with its 40 um degeneration
* the linear loop then settles with a time constant near 1 us at tt
xotail1 otapeak pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotail2 otaset pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrota otapeak otaset vss sky130_fd_pr__res_high_po w=0.35 l=40
xinpk otamir vpeak otapeak vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinset vint vset otaset vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadd otamir otamir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloado vint otamir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator, held at the ceiling while aac or en is low
xcint vint vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclear vint hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master steering current, one sixteenth of the steered current, at most twelve units
* the source resistor keeps the tail's slope near 25 ma/v over most of the range
* instead of an exponential that sat at every settled point
xmaster master vint degen vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrmaster degen limit vss sky130_fd_pr__res_high_po w=0.35 l=10
xlimit limit nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* wide copies, because at ss and 1.62 v a 2 um diode left the master in triode near the floor
xpmaster master master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcopya gatea master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcopyb gateb master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* lower stop at the steering edge
* a follower holds vint where the master steers about 2% of iref, so a core released
* at the ceiling starts there; above the stop it leaks, about e-fold per 38 mv
* xwake runs at the master's density at that current, xstoprep four times xstop's width
xpstop stoptop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstoprep stoptop stoptop stopmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xwake stopmid stopmid vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=1 nf=4 ad=3.77 as=4.71 pd=30.02 ps=37.5
* eight units, more than the restart sink and the transconductor together, off while aac is low
xpresrc presrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpresw preon aacb presrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop preon stoptop vint vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window above the set point
* two units charge vint while vpeak is above vhigh
xhightail hightail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhighpeak vss vpeak hightail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhighref highflag vhigh hightail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhighload highflag nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighsw boostd highflag boostsink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboostsink boostsink nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboostd boostd boostd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost vint boostd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window below the set point
* a core that stops or nearly does has vint pulled down to the stop by four units,
* where it restarts near its ceiling
* the flag's mim delays the pull by about 100 ns, longer than a swing takes to build, and
* hold clears it, so neither an enable nor a start with vint already set fires it
xlowtail lowtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowpeak lowflag vpeak lowtail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlowref vss vlow lowtail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlowload lowflag nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowdelay lowflag vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xlowoff lowflag hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowsw vint lowflag restart vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestart restart nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail reference steering
* thirteen fingers of 15.4 um beside the 11 um diode, so the steered share
* stops near 0.95 however hard vint pulls. the limit is geometric, so the floor
* is a fixed share of the ceiling at every corner. the steering device's drop
* at the floor still shortens the share a little
* sixteen times the diode; short fingers keep gatea near 0.2 pf, so it follows the master
* within tens of ns even at the stop, and twelve of them reach the floor at ss and -40 c
xgatea gatea gatea vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsteera branch gatea vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=12 ad=13.92 as=15.08 pd=111.48 ps=120.76
* steering off at once while hold clears vint; the diode alone let the steered share
* linger for about 200 ns after aac fell, and the swing dipped to 0.59 vpp at ss_hot
xgaoff gatea hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharea iref iref branch vss sky130_fd_pr__nfet_01v8 w=200.2 l=0.5 nf=13 ad=31.262 as=31.262 pd=219.66 ps=219.66

* vbn replica steering, vbn to vbs, so the replica resistor keeps its current
xgateb gateb gateb vbs vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.25 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
xsteerb branchrep gateb vbs vss sky130_fd_pr__nfet_01v8 w=105.6 l=0.25 nf=12 ad=15.312 as=16.588 pd=122.6 ps=132.8
xgboff gateb hold vbs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshareb vbn vbn branchrep vss sky130_fd_pr__nfet_01v8_lvt w=91 l=0.15 nf=13 ad=14.21 as=14.21 pd=102.06 ps=102.06

* open-loop share while aac is low
* 13 um beside the 11 um diode leaves 0.46 of the ceiling, the first design's 38.5 times iref
* the switch sits on the drain side, so the finger's source matches the diode's
xhalfsw iref aacb halfmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhalf halfmid iref vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xhalfrepsw vbn aacb halfrep vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhalfrep halfrep vbn vbs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* overload clamp
* a fast path straight onto iref for the start-up overshoot at the fast corners,
* where the ceiling would swing the tank past 1.98 v before the integrator moves;
* it sits about 0.29 v above the set point and is idle in regulation
xcltail cltail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short pair, deeper in weak inversion for a sharper knee
xclpeak vss vpeak cltail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclref clampd vclamp cltail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off while aac is low, where its leakage took 0.5 ma of the open-loop tail
xclampoff clampd aacb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampd clampd clampd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampo iref clampd vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends vco_amp
