bias: supply ramp with en high, then en toggled with the supply up
.include cells/vco.spice

* bias on its own source, so its current is seen alone
vbias vddbias 0 pwl(0 0 100n {vdd})
vcore vddcore 0 pwl(0 0 100n {vdd})
xbias en iref vbn vbs istr vddbias 0 vco_bias
xcore outp outn vtune band0 band1 band2 en aac iref vbn vbs istr vddcore 0 vco_core

* the inductor's two metal halves without their inductance
* the tank keeps its operating point but does not oscillate, which the bias's start-up does not
* need and which took six sevenths of each run
rhalf1 outp ct sky130_fd_pr__res_generic_m5 w=12 l=800
rhalf2 ct outn sky130_fd_pr__res_generic_m5 w=12 l=800

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* en follows the supply, then drops at 300 ns and returns at 400 ns
ven ensrc 0 pwl(0 0 100n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
ren ensrc en 1k
raac vddbias aac 1k
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k
ctune vtune 0 10p
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k

.control
set num_threads=1
save vbias#branch v(en) v(vddbias) v(xbias.sense)
tran 20p 600n 0 100p
let ibias = -vbias#branch
let venable = v(en)
let vsupply = v(vddbias)
let kick = v(xbias.sense)
wrdata bias.dat ibias venable vsupply kick
.endc
.end
