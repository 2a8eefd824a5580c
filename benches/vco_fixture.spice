* vco under test with its loads and pin sources
* supply through a regulator's output resistance and the package
vsup vsource 0 {vdd}
rfeed vsource vfeed 1
lfeed vfeed vdd 1n
xdut outp outn vtune band0 band1 band2 en aac vdd 0 vco

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* loop filter and pins through real source impedances
vtsrc vtsrc 0 {vt + rail * vdd}
rtune vtsrc vtune {rsource}
ctune vtune 0 10p
ven ensrc 0 {enable * vdd}
ren ensrc en 1k
vaac aacsrc 0 {regulate * vdd}
raac aacsrc aac 1k
vb0 b0src 0 {b0*vdd}
rb0 b0src band0 1k
vb1 b1src 0 {b1*vdd}
rb1 b1src band1 1k
vb2 b2src 0 {b2*vdd}
rb2 b2src band2 1k

* small fixed kick from the operating point
ikick outn outp pwl(0 0 0.2n 20u 0.7n 20u 0.9n 0)

* what the settled-start tables need
* a corner_index given by signoff follows the deck and overrides this default
.param corner_index=-1
vcorner cornerindex 0 {corner_index}
btemper celsius 0 v=temper
