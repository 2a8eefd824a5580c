noise: phase-noise estimate from .noise, the tank's Q and the varactor bias paths
.include cells/vco.spice
.param b0=0 b1=0 b2=0 corner_index=-1 vint0=0 vhold=0 rhold=1e12

* supply through a regulator's output resistance and the package
vsup vsource 0 {vdd}
rfeed vsource vfeed 1
lfeed vfeed vdd 1n
xdut outp outn vtune band0 band1 band2 en aac vdd 0 vco

* divider inputs
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* loop filter and pins through real source impedances
* the loop filter's own noise belongs to the synthesizer's budget, so rtune is noiseless here
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k noisy=0
ctune vtune 0 10p
ven ensrc 0 {vdd}
ren ensrc en 1k
vaac aacsrc 0 {vdd}
raac aacsrc aac 1k
vb0 b0src 0 {b0*vdd}
rb0 b0src band0 1k
vb1 b1src 0 {b1*vdd}
rb1 b1src band1 1k
vb2 b2src 0 {b2*vdd}
rb2 b2src band2 1k

* small fixed kick from the operating point
ikick outn outp pwl(0 0 0.2n 20u 0.7n 20u 0.9n 0)

* differential test current into the tank, open in the transient
itank outn outp dc 0 ac 1

* the inductor alone, centre tap held as an AC ground
xcoil coilp coiln coilct 0 vco_ind
vcoilct coilct 0 0
icoil coiln coilp dc 0 ac 1

* a lone poly resistor of the varactor bias size, for its thermal noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po_0p35 l=15.13
icheck 0 rcheck dc 0 ac 1

* gate offsets for the sensitivity runs, open in every other analysis
* a current across a gate resistor moves that gate alone by i times r and leaves the taps where they are
ioffset1p xdut.xcore.xvar.tap3 xdut.xcore.xvar.gate1p 0
ioffset1n xdut.xcore.xvar.tap3 xdut.xcore.xvar.gate1n 0
ioffset2p xdut.xcore.xvar.tap3 xdut.xcore.xvar.gate2p 0
ioffset2n xdut.xcore.xvar.tap3 xdut.xcore.xvar.gate2n 0
ioffset3p xdut.xcore.xvar.tap1 xdut.xcore.xvar.gate3p 0
ioffset3n xdut.xcore.xvar.tap1 xdut.xcore.xvar.gate3n 0
ioffset4p xdut.xcore.xvar.tap1 xdut.xcore.xvar.gate4p 0
ioffset4n xdut.xcore.xvar.tap1 xdut.xcore.xvar.gate4n 0
ioffset5p xdut.xcore.xvar.tap1 xdut.xcore.xvar.gate5p 0
ioffset5n xdut.xcore.xvar.tap1 xdut.xcore.xvar.gate5n 0
ioffset6p xdut.xcore.xvar.tap5 xdut.xcore.xvar.gate6p 0
ioffset6n xdut.xcore.xvar.tap5 xdut.xcore.xvar.gate6n 0
ioffset7p xdut.xcore.xvar.tap5 xdut.xcore.xvar.gate7p 0
ioffset7n xdut.xcore.xvar.tap5 xdut.xcore.xvar.gate7n 0

* gate minus channel voltage of each varactor group, for measurement only
blow ulow 0 v = v(xdut.xcore.xvar.gate1p) - v(xdut.xcore.xvar.chan1p)
+ + v(xdut.xcore.xvar.gate1n) - v(xdut.xcore.xvar.chan1n)
+ + v(xdut.xcore.xvar.gate2p) - v(xdut.xcore.xvar.chan2p)
+ + v(xdut.xcore.xvar.gate2n) - v(xdut.xcore.xvar.chan2n)
bmid umid 0 v = v(xdut.xcore.xvar.gate3p) - v(xdut.xcore.xvar.chan3p)
+ + v(xdut.xcore.xvar.gate3n) - v(xdut.xcore.xvar.chan3n)
+ + v(xdut.xcore.xvar.gate4p) - v(xdut.xcore.xvar.chan4p)
+ + v(xdut.xcore.xvar.gate4n) - v(xdut.xcore.xvar.chan4n)
+ + v(xdut.xcore.xvar.gate5p) - v(xdut.xcore.xvar.chan5p)
+ + v(xdut.xcore.xvar.gate5n) - v(xdut.xcore.xvar.chan5n)
bhigh uhigh 0 v = v(xdut.xcore.xvar.gate6p) - v(xdut.xcore.xvar.chan6p)
+ + v(xdut.xcore.xvar.gate6n) - v(xdut.xcore.xvar.chan6n)
+ + v(xdut.xcore.xvar.gate7p) - v(xdut.xcore.xvar.chan7p)
+ + v(xdut.xcore.xvar.gate7n) - v(xdut.xcore.xvar.chan7n)
blowmid ulowmid 0 v = v(ulow) - v(umid)
blowhigh ulowhigh 0 v = v(ulow) - v(uhigh)
bmidhigh umidhigh 0 v = v(umid) - v(uhigh)

* loop part: the integrator held through a noiseless resistor (open, 1 Tohm, elsewhere), and both
* detector gates raised by a current across their bias resistors so that the detector sits at
* its regulating balance at the operating point; detbias is in uA
.ic v(xdut.xcore.xamp.vint)={vint0}
.ic v(xdut.xcore.xamp.lowflag)=0
vhold holdsrc 0 {vhold}
rhold holdsrc xdut.xcore.xamp.vint {rhold} noisy=0
vdetbias detbias 0 0
bdetp xdut.xcore.xamp.vgb xdut.xcore.xamp.gatep i=v(detbias) * 1e-6
bdetn xdut.xcore.xamp.vgb xdut.xcore.xamp.gaten i=v(detbias) * 1e-6
bdetect detect 0 v = v(xdut.xcore.xamp.vpeak) - v(xdut.xcore.xamp.vset)
iint 0 xdut.xcore.xamp.vint dc 0 ac 0
vcorner cornerindex 0 {corner_index}
btemper celsius 0 v=temper

.control
set num_threads=1
* the default sparse solver, because KLU breaks .noise
option sparse
.include benches/integrator_ic.inc
.include benches/corner_index.inc

* lone resistor
noise v(rcheck) icheck lin 3 0.9meg 1.1meg
setplot previous
let density = onoise_spectrum[1]
let referred = inoise_spectrum[1]
echo "$&density $&referred" > resistor.txt
destroy all
save v(outp) v(outn) v(coilp) v(coiln) v(ulow) v(umid) v(uhigh) v(detect) v(xdut.xcore.xamp.vint) vhold#branch

foreach band 0 7
  if $band = 7
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
  else
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
  end
  set code = $band
.include benches/settled_start.inc
  alterparam rhold = 1e12
  reset

  * tank and inductor impedances at the operating point
  ac lin 81 1.6g 3.2g
  let tank = v(outp) - v(outn)
  let coil = v(coilp) - v(coiln)
  let tank_re = real(tank)
  let tank_im = imag(tank)
  let coil_re = real(coil)
  let coil_im = imag(coil)
  wrdata band{$band}_ac.dat tank_re tank_im coil_re coil_im
  destroy all

  * noise current into the tank
  noise v(outp,outn) itank lin 81 1.6g 3.2g
  setplot previous
  wrdata band{$band}_rf.dat inoise_spectrum
  destroy all

  * group voltages and their differences at 1 MHz, for the cross spectra
  * itank only names an input here, the output density is what is kept
  echo "" > band{$band}_lf.txt
  foreach output ulow umid uhigh ulowmid ulowhigh umidhigh
    noise v($output) itank lin 3 0.9meg 1.1meg
    setplot previous
    let density = onoise_spectrum[1]
    echo "$output $&density" >> band{$band}_lf.txt
    destroy all
  end

  * oscillating runs, without and with each group's gate offset in both directions
  * the offset runs are only compared with each other, so they can stop earlier
  * an 8 ps step reads f0 0.08% below a 4 ps step and halves the run time
  foreach run 0 1 2 3 4 5 6
    set low = 0
    set mid = 0
    set high = 0
    if $run = 1
      set low = 2u
    end
    if $run = 2
      set low = -2u
    end
    if $run = 3
      set mid = 2u
    end
    if $run = 4
      set mid = -2u
    end
    if $run = 5
      set high = 2u
    end
    if $run = 6
      set high = -2u
    end
    foreach unit 1p 1n 2p 2n
      alter ioffset{$unit} dc = $low
    end
    foreach unit 3p 3n 4p 4n 5p 5n
      alter ioffset{$unit} dc = $mid
    end
    foreach unit 6p 6n 7p 7n
      alter ioffset{$unit} dc = $high
    end
    if $run = 0
      tran 8p 45n 33n 8p
    else
      tran 8p 35n 23n 8p
    end
    let vd = v(outp) - v(outn)
    wrdata band{$band}_run{$run}.dat vd v(ulow) v(umid) v(uhigh)
    destroy all
  end

  * loop part at the settled integrator voltage: the gate offset that balances the detector,
  * the integrator node's impedance and the noise current into it at 1 MHz
  alterparam vhold = $vint_settled
  alterparam rhold = 100
  reset
  dc vdetbias 0 60 0.25
  let balance = -1
  meas dc balance when v(detect)=0 cross=1
  set balance = "$&balance"
  echo "$vint_settled $vint_slope $balance" > band{$band}_loop.txt
  alter vdetbias dc = $balance
  alter @iint[acmag] = 1
  ac lin 3 0.9meg 1.1meg
  let zint_re = real(v(xdut.xcore.xamp.vint))
  let zint_im = imag(v(xdut.xcore.xamp.vint))
  wrdata band{$band}_zint.dat zint_re zint_im
  alter @iint[acmag] = 0
  noise v(xdut.xcore.xamp.vint) itank lin 3 0.9meg 1.1meg
  setplot previous
  let density = onoise_spectrum[1]
  echo "$&density" >> band{$band}_loop.txt
  destroy all

  * oscillating runs with the integrator held 5 mv either side of its settled voltage,
  * which move the amplitude by a few percent as a set-point change would
  foreach side 0 1
    let held = $vint_settled - 0.005 + 0.01 * $side
    alterparam vhold = $&held
    alterparam rhold = 1
    reset
    tran 8p 60n 40n 8p
    let vd = v(outp) - v(outn)
    let into = vhold#branch
    wrdata band{$band}_held{$side}.dat vd into v(detect)
    echo "$&held band{$band}_held{$side}.dat" >> band{$band}_loop.txt
    destroy all
  end
end
.endc
.end
