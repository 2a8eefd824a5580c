bias_enable: bias start-up after en rises with the supply up, loaded as the core loads it
.include cells/vco_bias.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
xbias en iref vbn vbs istr vdd 0 vco_bias

* tail reference, gate filter and tail gate
xref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
xrf iref tailgate 0 sky130_fd_pr__res_high_po w=0.35 l=3.45
xcf tailgate 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xtail 0 tailgate 0 0 sky130_fd_pr__nfet_01v8 w=847 l=0.5 nf=77 ad=124.41 as=124.41 pd=880.62 ps=880.62

* nmos pair gate bias, coupling mims to the tank at ground
xrb1 vbn gaten1 0 sky130_fd_pr__res_high_po w=0.35 l=13.1
xrb2 vbn gaten2 0 sky130_fd_pr__res_high_po w=0.35 l=13.1
xcc1 gaten1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcc2 gaten2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xmn1 0 gaten1 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmn2 0 gaten2 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* varactor string diode, taps, feed mirror and decoupling
xmd istr istr 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xra istr tap5 0 sky130_fd_pr__res_high_po w=0.35 l=9.36
xrb tap5 tap3 0 sky130_fd_pr__res_high_po w=0.35 l=26.27
xrc tap3 tap1 0 sky130_fd_pr__res_high_po w=0.35 l=27.63
xrd tap1 0 0 sky130_fd_pr__res_high_po w=0.35 l=3.6
xmm mirror istr 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdistr istr 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* en low at the operating point, rising at 20 ns through 1 kohm
ven ensrc 0 pwl(0 0 20n 0 21n {vdd})
ren ensrc en 1k

.control
set num_threads=1
save vsup#branch v(en) v(ensrc)
tran 20p 300n 0 100p
let isup = -vsup#branch
meas tran high find v(ensrc) at=100n
let half = 0.5 * high
meas tran ten when v(en)=$&half rise=1
meas tran ifinal avg isup from=250n to=300n
let ibias_ua = ifinal * 1e6
echo "ibias_ua = $&ibias_ua"
* settling within 10% of the final current
* A bias that never starts counts as the whole record.
let t_start_ns = (300n - ten) * 1e9
if ifinal > 50e-6
  let error = abs(isup - ifinal)
  let band = 0.1 * ifinal
  meas tran tsettle when error=$&band cross=last
  let t_start_ns = (tsettle - ten) * 1e9
end
echo "t_start_ns = $&t_start_ns"
.endc
.end
