tune: lowest and highest band at five tuning voltages
.include cells/vco.spice
.param vt=0.9 b0=0 b1=0 b2=0
.include benches/vco_fixture.spice

.control
set num_threads=1
save v(outp) v(outn) vsup#branch
foreach band 0 7
  foreach vt 0.4 0.65 0.9 1.15 1.4
    alterparam vt = $vt
    if $band = 7
      alterparam b0 = 1
      alterparam b1 = 1
      alterparam b2 = 1
    else
      alterparam b0 = 0
      alterparam b1 = 0
      alterparam b2 = 0
    end
    reset
    tran 2p 80n 65n 2p
    let vd = v(outp) - v(outn)
    let isup = vsup#branch
    wrdata tune_{$band}_{$vt}.dat vd isup
    echo "$band $vt tune_{$band}_{$vt}.dat" >> points.txt
  end
end
.endc
.end
