tail: tail current over supply steps while oscillating
.include cells/vco.spice

* core and bias on their own sources, so the core current is the tail current
vcore vddcore 0 pwl(0 1.62 60n 1.62 61n 1.80 120n 1.80 121n 1.98)
vbias vddbias 0 pwl(0 1.62 60n 1.62 61n 1.80 120n 1.80 121n 1.98)
* core, bias and inductor in one bench wrapper, so the integrator is probed by its schematic
* path; signoff renames the inner nets of an extracted cell placed at the top level
.subckt tail_dut outp outn vtune band0 band1 band2 en aac vddcore vddbias vss
xcore outp outn vtune band0 band1 band2 en aac iref vbn vbs istr vddcore vss vco_core
xbias en iref vbn vbs istr vddbias vss vco_bias
xind outp outn ct vss vco_ind
.ends tail_dut
xdut outp outn vtune band0 band1 band2 en aac vddcore vddbias 0 tail_dut

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* pins through real source impedances, band 0, mid tuning
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k
ctune vtune 0 10p
ren vddbias en 1k
raac vddbias aac 1k
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k

* small fixed kick from the operating point
ikick outn outp pwl(0 0 0.2n 20u 0.7n 20u 0.9n 0)

* the integrator starts at band 0's settled voltage for the corner, so the loop is closed but
* holds still over the record; vsup only tells the corner's nominal supply to the table
.param corner_index=-1 vint0=0
.ic v(xdut.xcore.xamp.vint)={vint0}
.ic v(xdut.xcore.xamp.lowflag)=0
vsup vnominal 0 {vdd}
rnominal vnominal 0 1meg
vcorner cornerindex 0 {corner_index}
btemper celsius 0 v=temper

.control
set num_threads=1
.include benches/integrator_ic.inc
.include benches/corner_index.inc
set code = 0
.include benches/settled_start.inc
reset
save v(outp) v(outn) vcore#branch
tran 5p 180n 0 5p
let vd = v(outp) - v(outn)
let icore = -vcore#branch
wrdata tail.dat vd icore
.endc
.end
