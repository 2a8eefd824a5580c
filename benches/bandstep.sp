bandstep: frequency settling after a step of the band code while oscillating
.include cells/vco.spice
.param vt=0.9 rail=0 enable=1 rsource=10k b0=0 b1=0 b2=0 regulate=1
.include benches/vco_fixture.spice
.include benches/integrator_start.spice

.control
set num_threads=1
* in the constant plot, before the operating point, so that every later plot sees it
let supply = @vsup[dc]
.include benches/integrator_ic.inc
.include benches/corner_index.inc
save v(outp) v(outn) v(band0)
foreach start 0 1
  if $start = 0
    set step = up
    set final = 1
  else
    set step = down
    set final = 0
  end
  alterparam b0 = $start
  alterparam b1 = $start
  alterparam b2 = $start
  let code = 7 * $start
  set code = "$&code"
.include benches/settled_start.inc
  reset
  * the band sources become 1 ns steps at 60 ns, from the starting code to the other end
  let from = $start * supply
  let to = $final * supply
  alter @vb0[pwl] = [ 0 $&from 60n $&from 61n $&to ]
  alter @vb1[pwl] = [ 0 $&from 60n $&from 61n $&to ]
  alter @vb2[pwl] = [ 0 $&from 60n $&from 61n $&to ]
  tran 4p 2260n 50n 4p
  let vd = v(outp) - v(outn)
  wrdata bandstep_{$step}.dat vd v(band0)
end
.endc
.end
