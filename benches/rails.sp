rails: lowest and highest band with vtune at either rail
.include cells/vco.spice
.param vt=0 rail=0 enable=1 rsource=10 b0=0 b1=0 b2=0 regulate=1
.include benches/vco_fixture.spice
.include benches/integrator_start.spice

.control
set num_threads=1
.include benches/integrator_ic.inc
.include benches/corner_index.inc
save v(outp) v(outn) v(vdd) v(vtune) vsup#branch vtsrc#branch v(xdut.xcore.xamp.vint)
save v(xdut.xcore.xvar.gate1p) v(xdut.xcore.xvar.chan1p) v(xdut.xcore.xvar.gate1n) v(xdut.xcore.xvar.chan1n) v(xdut.xcore.xvar.gate2p) v(xdut.xcore.xvar.chan2p) v(xdut.xcore.xvar.gate2n) v(xdut.xcore.xvar.chan2n) v(xdut.xcore.xvar.gate3p) v(xdut.xcore.xvar.chan3p) v(xdut.xcore.xvar.gate3n) v(xdut.xcore.xvar.chan3n) v(xdut.xcore.xvar.gate4p) v(xdut.xcore.xvar.chan4p) v(xdut.xcore.xvar.gate4n) v(xdut.xcore.xvar.chan4n) v(xdut.xcore.xvar.gate5p) v(xdut.xcore.xvar.chan5p) v(xdut.xcore.xvar.gate5n) v(xdut.xcore.xvar.chan5n) v(xdut.xcore.xvar.gate6p) v(xdut.xcore.xvar.chan6p) v(xdut.xcore.xvar.gate6n) v(xdut.xcore.xvar.chan6n) v(xdut.xcore.xvar.gate7p) v(xdut.xcore.xvar.chan7p) v(xdut.xcore.xvar.gate7n) v(xdut.xcore.xvar.chan7n)
foreach band 0 7
  foreach rail 0 1
    alterparam rail = $rail
    if $band = 7
      alterparam b0 = 1
      alterparam b1 = 1
      alterparam b2 = 1
    else
      alterparam b0 = 0
      alterparam b1 = 0
      alterparam b2 = 0
    end
    * the settle table's own entries for the rail points, codes 8 to 11
    let railcode = 8 + 2 * $band / 7 + $rail
    set code = "$&railcode"
.include benches/settled_start.inc
    reset
    * dc vtune current from the operating point, because the varactors still
    * move charge through the source as the swing settles at the end of the run
    op
    let dc_current = -vtsrc#branch
    set tune_current = "$&dc_current"
    tran 4p 80n 65n 4p
    let vd = v(outp) - v(outn)
    let isup = vsup#branch
    let oxide = 0 * vd
    foreach unit 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n 6p 6n 7p 7n
      let across = abs(v(xdut.xcore.xvar.gate{$unit}) - v(xdut.xcore.xvar.chan{$unit}))
      let oxide = (oxide + across + abs(oxide - across)) / 2
    end
    let tune = mean(v(vtune))
    let leak = 0 * vd + $tune_current
    wrdata rails_{$band}_{$rail}.dat vd isup oxide v(vdd) leak v(xdut.xcore.xamp.vint)
    echo "$band $&tune rails_{$band}_{$rail}.dat $vint_settled $vint_slope" >> points.txt
  end
end
.endc
.end
