startup: enable with the supply up, growth from tank noise, the loop's free run, and the regulated amplitude it must reach
.include cells/vco.spice
.param sigma=1u early=0 kick=0 corner_index=-1 vint0=0 b0=0 b1=0 b2=0

* supply through a regulator's output resistance and the package
vsup vsource 0 {vdd}
rfeed vsource vfeed 1
lfeed vfeed vdd 1n
xdut outp outn vtune band0 band1 band2 en aac vdd 0 vco

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* pins through real source impedances, mid tuning, regulated
* en rises at 20 ns in the free runs and is high from the start in the settled run
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k
ctune vtune 0 10p
ven ensrc 0 pwl(0 {early * vdd} 20n {early * vdd} 21n {vdd})
ren ensrc en 1k
vaac aacsrc 0 {vdd}
raac aacsrc aac 1k
vb0 b0src 0 {b0 * vdd}
rb0 b0src band0 1k
vb1 b1src 0 {b1 * vdd}
rb1 b1src band1 1k
vb2 b2src 0 {b2 * vdd}
rb2 b2src band2 1k

* tank noise as a seeded random current
* 200 ps samples, because a sample every 10 ps held the step near 5 ps over the whole 3 us record
inoise outn outp dc 0 ac 1 trrandom(2 200p 0 {sigma} 0)

* small fixed kick, in the settled run alone
ikick outn outp pwl(0 0 0.2n {kick} 0.7n {kick} 0.9n 0)

* integrator start and the settled-start tables
.ic v(xdut.xcore.xamp.vint)={vint0}
.ic v(xdut.xcore.xamp.lowflag)=0
vcorner cornerindex 0 {corner_index}
btemper celsius 0 v=temper

.control
set num_threads=1
.include benches/integrator_ic.inc
.include benches/corner_index.inc
* the default sparse solver, because KLU breaks .noise
option sparse
noise v(outp,outn) inoise lin 41 2.0g 2.8g
setplot noise1
let density = mean(inoise_spectrum)
let density_pa = density * 1e12
echo "tank_noise_pa = $&density_pa"
* white current of this density sampled every 200 ps
let sigma_a = density * sqrt(1 / (2 * 200e-12))
set sigma_value = "$&sigma_a"
alterparam sigma = $sigma_value

* start-up from en and the loop's free run, band 0, with the integrator held at the ceiling until en
* the loop's settling needs microseconds, so the record is 3 us at a 16 ps step (checked once against 8 ps)
reset
save v(outp) v(outn) v(en) v(vdd)
* varactor gates and channels, the band 0 switch, and the nmos pair's gates and tail
save v(xdut.xcore.xvar.gate1p) v(xdut.xcore.xvar.chan1p) v(xdut.xcore.xvar.gate1n) v(xdut.xcore.xvar.chan1n) v(xdut.xcore.xvar.gate2p) v(xdut.xcore.xvar.chan2p) v(xdut.xcore.xvar.gate2n) v(xdut.xcore.xvar.chan2n) v(xdut.xcore.xvar.gate3p) v(xdut.xcore.xvar.chan3p) v(xdut.xcore.xvar.gate3n) v(xdut.xcore.xvar.chan3n) v(xdut.xcore.xvar.gate4p) v(xdut.xcore.xvar.chan4p) v(xdut.xcore.xvar.gate4n) v(xdut.xcore.xvar.chan4n) v(xdut.xcore.xvar.gate5p) v(xdut.xcore.xvar.chan5p) v(xdut.xcore.xvar.gate5n) v(xdut.xcore.xvar.chan5n) v(xdut.xcore.xvar.gate6p) v(xdut.xcore.xvar.chan6p) v(xdut.xcore.xvar.gate6n) v(xdut.xcore.xvar.chan6n) v(xdut.xcore.xvar.gate7p) v(xdut.xcore.xvar.chan7p) v(xdut.xcore.xvar.gate7n) v(xdut.xcore.xvar.chan7n)
save v(xdut.xcore.xbank.gate0) v(xdut.xcore.xbank.xcell1.left) v(xdut.xcore.xbank.xcell1.right) v(xdut.xcore.xgm.gaten1) v(xdut.xcore.xgm.gaten2) v(xdut.xcore.xgm.tail) v(xdut.xcore.xamp.vint)
tran 16p 3020n 0 16p
let vd = v(outp) - v(outn)
let venable = v(en)
wrdata startup.dat vd venable

* largest voltage across any varactor oxide, the band 0 switch and either pair, at each time, by group
let varactor = 0 * vd
foreach unit 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n 6p 6n 7p 7n
  let across = abs(v(xdut.xcore.xvar.gate{$unit}) - v(xdut.xcore.xvar.chan{$unit}))
  let varactor = (varactor + across + abs(varactor - across)) / 2
end
let switch = 0 * vd
foreach node xcell1.left xcell1.right
  let across = abs(v(xdut.xcore.xbank.gate0) - v(xdut.xcore.xbank.{$node}))
  let switch = (switch + across + abs(switch - across)) / 2
end
* nmos pair, each gate to its drain and to the tail
let nmos = abs(v(xdut.xcore.xgm.gaten1) - v(outp))
let across = abs(v(xdut.xcore.xgm.gaten2) - v(outn))
let nmos = (nmos + across + abs(nmos - across)) / 2
foreach side 1 2
  let across = abs(v(xdut.xcore.xgm.gaten{$side}) - v(xdut.xcore.xgm.tail))
  let nmos = (nmos + across + abs(nmos - across)) / 2
end
* pmos pair, gate to drain (the differential voltage) and gate to source
let pmos = abs(vd)
foreach node outp outn
  let across = abs(v(vdd) - v({$node}))
  let pmos = (pmos + across + abs(pmos - across)) / 2
end
wrdata startup_stress.dat varactor switch nmos pmos v(xdut.xcore.xamp.vint)
echo "band0 startup.dat" > free_runs.txt

* band 7 at the typical corner
if $corner_index = 0
  alterparam b0 = 1
  alterparam b1 = 1
  alterparam b2 = 1
  reset
  tran 16p 3020n 0 16p
  let vd = v(outp) - v(outn)
  let venable = v(en)
  wrdata startup_band7.dat vd venable
  echo "band7 startup_band7.dat" >> free_runs.txt
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
end

* settled run: enabled throughout, integrator at its settled voltage for band 0
set code = 0
.include benches/settled_start.inc
alterparam early = 1
alterparam kick = 20u
reset
tran 4p 120n 80n 4p
let vd = v(outp) - v(outn)
wrdata startup_settled.dat vd v(xdut.xcore.xamp.vint)
echo "$vint_settled $vint_slope" > settled.txt
.endc
.end
