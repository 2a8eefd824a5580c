tail: tail current over supply steps while oscillating
.include cells/vco.spice

* core and bias on their own sources, so the core current is the tail current
vcore vddcore 0 pwl(0 1.62 60n 1.62 61n 1.80 120n 1.80 121n 1.98)
vbias vddbias 0 pwl(0 1.62 60n 1.62 61n 1.80 120n 1.80 121n 1.98)
xcore outp outn vtune band0 band1 band2 en iref vbn istr vddcore 0 vco_core
xbias en iref vbn istr vddbias 0 vco_bias
xind outp outn ct 0 vco_ind

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* pins through real source impedances, band 0, mid tuning
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k
ctune vtune 0 10p
ren vddbias en 1k
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k

* small fixed kick from the operating point
ikick outn outp pwl(0 0 0.2n 20u 0.7n 20u 0.9n 0)

.control
set num_threads=1
save v(outp) v(outn) vcore#branch
tran 5p 180n 0 5p
let vd = v(outp) - v(outn)
let icore = -vcore#branch
wrdata tail.dat vd icore
.endc
.end
