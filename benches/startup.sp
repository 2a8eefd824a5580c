startup: enable with the supply up, growth from tank noise
.include cells/vco.spice
.param sigma=1u

* supply through a regulator's output resistance and the package
vsup vsource 0 {vdd}
rfeed vsource vfeed 1
lfeed vfeed vdd 1n
xdut outp outn vtune band0 band1 band2 en vdd 0 vco

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* pins through real source impedances, band 0, mid tuning
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k
ctune vtune 0 10p
ven ensrc 0 pwl(0 0 20n 0 21n {vdd})
ren ensrc en 1k
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k

* tank noise as a seeded random current, 10 ps samples
inoise outn outp dc 0 ac 1 trrandom(2 10p 0 {sigma} 0)

.control
set num_threads=1
* the default sparse solver, because KLU breaks .noise
option sparse
noise v(outp,outn) inoise lin 41 2.0g 2.8g
setplot noise1
let density = mean(inoise_spectrum)
let density_pa = density * 1e12
echo "tank_noise_pa = $&density_pa"
* white current of this density sampled every 10 ps
let sigma_a = density * sqrt(1 / (2 * 10e-12))
set sigma_value = "$&sigma_a"
alterparam sigma = $sigma_value
reset
save v(outp) v(outn) v(en)
tran 4p 400n 0 4p
let vd = v(outp) - v(outn)
let venable = v(en)
wrdata startup.dat vd venable
.endc
.end
