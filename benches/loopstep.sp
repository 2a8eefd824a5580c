loopstep: amplitude loop after a supply step, and its restart from the floor
.include cells/vco.spice
.param vt=0.9 rail=0 enable=1 rsource=10k b0=0 b1=0 b2=0 regulate=1
.include benches/vco_fixture.spice
.include benches/integrator_start.spice

.control
set num_threads=1
.include benches/integrator_ic.inc
.include benches/corner_index.inc
save v(outp) v(outn) v(band0) v(vdd) v(xdut.xcore.xamp.vint)

* supply step of 0.1 v towards the middle of the range at 0.1 us
* the band change needs about 10 us to settle, so it runs in loopstep_long outside ci
* an 8 ps step is enough for the envelope (checked once against 4 ps)
let high = supply + 0.1
if supply > 1.85
  let high = supply - 0.1
end
set low_value = "$&supply"
set high_value = "$&high"
set code = 0
.include benches/settled_start.inc
reset
alter @vsup[pwl] = [ 0 $low_value 100n $low_value 110n $high_value ]
tran 8p 1100n 0 8p
let vd = v(outp) - v(outn)
wrdata loopstep_steps.dat vd v(xdut.xcore.xamp.vint) v(vdd) v(band0)
echo "steps loopstep_steps.dat 100e-9 1100e-9 $vint_settled $vint_slope" > cases.txt

* band 0 from the floor, with the integrator at the top rail, at ss_hot alone, where the floor
* cannot sustain oscillation
if $corner_index = 2
  alterparam vint0 = $low_value
  reset
  alter @vsup[pwl] = [ 0 $low_value 1 $low_value ]
  alter @vb0[pwl] = [ 0 0 1 0 ]
  alter @vb1[pwl] = [ 0 0 1 0 ]
  alter @vb2[pwl] = [ 0 0 1 0 ]
  tran 8p 2000n 0 8p
  let vd = v(outp) - v(outn)
  wrdata loopstep_restart.dat vd v(xdut.xcore.xamp.vint)
  echo "restart loopstep_restart.dat 0 0 $low_value 0" >> cases.txt
end
.endc
.end
