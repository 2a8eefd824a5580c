tuneport: small-signal path from a stiff vtune to each varactor group's channel bias
.include cells/vco.spice
.param vt=0.9 rail=0 enable=1 rsource=5 b0=0 b1=0 b2=0 regulate=1
.include benches/vco_fixture.spice

.control
set num_threads=1
* one channel of each group: low (feed), mid (tclamp) and high (vtune through its resistor)
save v(vtune) v(xdut.xcore.xvar.chan1p) v(xdut.xcore.xvar.chan3p) v(xdut.xcore.xvar.chan6p)
foreach vt 0.4 0.65 0.9 1.15 1.3 1.4
  alterparam vt = $vt
  reset
  alter @vtsrc[acmag] = 1
  ac dec 10 10 10g
  let low = mag(v(xdut.xcore.xvar.chan1p) / v(vtune))
  let mid = mag(v(xdut.xcore.xvar.chan3p) / v(vtune))
  let high = mag(v(xdut.xcore.xvar.chan6p) / v(vtune))
  wrdata tuneport_{$vt}.dat low mid high
  echo "$vt tuneport_{$vt}.dat" >> ports.txt
  destroy all
end
.endc
.end
