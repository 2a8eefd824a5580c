bands: every band at both ends of the tuning range
.include cells/vco.spice
.param vt=0.9 rail=0 enable=1 rsource=10k b0=0 b1=0 b2=0 regulate=1
.include benches/vco_fixture.spice
.include benches/integrator_start.spice

.control
set num_threads=1
.include benches/integrator_ic.inc
.include benches/corner_index.inc
save v(outp) v(outn) v(vdd) vsup#branch vtsrc#branch v(xdut.xcore.xamp.vint)
* band 0 switch, for its gate-drain voltage
save v(xdut.xcore.xbank.gate0) v(xdut.xcore.xbank.xcell1.left) v(xdut.xcore.xbank.xcell1.right)
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let band = 4 * $bit2 + 2 * $bit1 + $bit0
      set code = "$&band"
      foreach vt 0.4 1.4
        alterparam b0 = $bit0
        alterparam b1 = $bit1
        alterparam b2 = $bit2
        alterparam vt = $vt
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
        let left = abs(v(xdut.xcore.xbank.gate0) - v(xdut.xcore.xbank.xcell1.left))
        let right = abs(v(xdut.xcore.xbank.gate0) - v(xdut.xcore.xbank.xcell1.right))
        let stress = (left + right + abs(left - right)) / 2
        let leak = 0 * vd + $tune_current
        wrdata bands_{$code}_{$vt}.dat vd isup stress v(vdd) leak v(xdut.xcore.xamp.vint)
        echo "$code $vt bands_{$code}_{$vt}.dat $vint_settled $vint_slope" >> points.txt
      end
    end
  end
end
.endc
.end
