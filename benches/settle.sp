settle: settled integrator voltage of the regulated core at each band code
.include cells/vco.spice
.param vt=0.9 rail=0 enable=1 rsource=10k b0=0 b1=0 b2=0 regulate=1 vhold=0 rhold=1e12 ends_only=0 only_code=-1
.include benches/vco_fixture.spice
.include benches/integrator_start.spice

* integrator held through 1 ohm in the bracketing runs, and left free in the long run
* through 1 Tohm from its own start voltage
vhold holdsrc 0 {vhold}
rhold holdsrc xdut.xcore.xamp.vint {rhold}

* ends_only=1 runs bands 0 and 7 alone, which is all that tune, rails, startup, loopstep and noise need
vends endsonly 0 {ends_only}

* only_code runs one band code alone, so the codes of a corner can run side by side
* within memory; ngspice keeps every earlier plot of a run
vonly onlycode 0 {only_code}

.control
set num_threads=1
.include benches/corner_index.inc
let ends = v(endsonly)
set ends_only = "$&ends"
let only = v(onlycode)
set only_code = "$&only"
echo "$corner_index" > corner.txt
save v(outp) v(outn) v(xdut.xcore.xamp.vint) vhold#branch

* loop vectors live in the constant plot, because each analysis hides the plot before it
setplot const
compose holds values 0.2 0.45 0.7 0.95 1.2
let count = length(holds)
let errors = vector(count)

* every band code at the five main corners, bands 0 and 7 at the crossings, at vtune 0.9 V
* through 10 kohm; codes 8 to 11 are the rails bench's points at the main corners, band 0 and
* band 7 with vtune at 0 V and at vdd through 10 ohm, whose balance lies away from vtune 0.9 V
foreach code 0 1 2 3 4 5 6 7 8 9 10 11
  setplot const
  let wanted = ((($corner_index lt 5) and ($ends_only eq 0)) or ($code eq 0) or ($code eq 7)) and (($only_code lt 0) or ($code eq $only_code))
  if $code >= 8
    let wanted = ($corner_index lt 5) and ($ends_only eq 0) and (($only_code lt 0) or ($code eq $only_code))
  end
  if wanted
    let band = $code
    alterparam vt = 0.9
    alterparam rail = 0
    alterparam rsource = 10000
    if $code >= 8
      let band = 7 * floor(($code - 8) / 2)
      let railed = $code - 8 - 2 * floor(($code - 8) / 2)
      alterparam vt = 0
      alterparam rail = $&railed
      alterparam rsource = 10
    end
    let bit2 = floor(band / 4)
    let bit1 = floor((band - 4 * bit2) / 2)
    let bit0 = band - 4 * bit2 - 2 * bit1
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2

    * current that the hold source takes from the integrator node at each held voltage, the
    * transconductor's output with its offset and the leakage of the node, which the free loop
    * integrates; 9 marks a failed measure
    echo "" > settle_{$code}_held.txt
    let k = 0
    while k lt count
      set index = "$&k"
      let hold = holds[k]
      set hold = "$&hold"
      alterparam vhold = $hold
      alterparam vint0 = $hold
      alterparam rhold = 1
      reset
      tran 8p 60n 40n 8p
      let held = 9
      let into = vhold#branch
      meas tran held avg into from=50n to=60n
      let vd = v(outp) - v(outn)
      wrdata settle_{$code}_held{$index}.dat vd
      echo "$hold $&held settle_{$code}_held{$index}.dat" >> settle_{$code}_held.txt
      set held = "$&held"
      setplot const
      let errors[k] = $held
      let k = k + 1
    end

    * first change of sign, narrowed by four halvings to about 16 mv and interpolated there,
    * because the current jumps by the window's units where vpeak crosses vhigh or vlow;
    * without a change, the end with the smaller current
    let start = holds[0]
    if abs(errors[count - 1]) < abs(errors[0])
      let start = holds[count - 1]
    end
    let found = 0
    let low = 0
    let high = 0
    let below = 0
    let above = 0
    let k = 0
    while k lt count - 1
      if found = 0
        if errors[k] * errors[k + 1] <= 0
          let low = holds[k]
          let high = holds[k + 1]
          let below = errors[k]
          let above = errors[k + 1]
          let found = 1
        end
      end
      let k = k + 1
    end
    if found = 1
      let halving = 0
      while halving lt 4
        let middle = (low + high) / 2
        set index = "$&halving"
        set hold = "$&middle"
        alterparam vhold = $hold
        alterparam vint0 = $hold
        alterparam rhold = 1
        reset
        tran 8p 60n 40n 8p
        let held = 9
        let into = vhold#branch
        meas tran held avg into from=50n to=60n
        let vd = v(outp) - v(outn)
        wrdata settle_{$code}_half{$index}.dat vd
        echo "$hold $&held settle_{$code}_half{$index}.dat" >> settle_{$code}_held.txt
        set held = "$&held"
        setplot const
        if $held * below > 0
          let low = middle
          let below = $held
        else
          let high = middle
          let above = $held
        end
        let halving = halving + 1
      end
      let start = low + (high - low) * below / (below - above)
    end

    * two longer held runs 10 mv either side, for the slope and a closer start
    echo "" > settle_{$code}_fine.txt
    let offsets = vector(2)
    let offsets[0] = start - 0.01
    let offsets[1] = start + 0.01
    let fine = vector(2)
    let k = 0
    while k lt 2
      set index = "$&k"
      let hold = offsets[k]
      set hold = "$&hold"
      alterparam vhold = $hold
      alterparam vint0 = $hold
      alterparam rhold = 1
      reset
      tran 8p 100n 80n 8p
      let held = 9
      let into = vhold#branch
      meas tran held avg into from=90n to=100n
      let vd = v(outp) - v(outn)
      wrdata settle_{$code}_fine{$index}.dat vd
      echo "$hold $&held settle_{$code}_fine{$index}.dat" >> settle_{$code}_fine.txt
      set held = "$&held"
      setplot const
      let fine[k] = $held
      let k = k + 1
    end
    if fine[0] ne fine[1]
      let closer = offsets[0] + (offsets[1] - offsets[0]) * fine[0] / (fine[0] - fine[1])
      if abs(closer - start) < 0.05
        let start = closer
      end
    end
    set start = "$&start"
    set found = "$&found"

    * free run from there, then the settled voltage extrapolated from three 20 ns means 600 ns
    * apart, as an exponential approach; no clean approach keeps the last mean
    * the loop settles with a time constant of about 1 us, so the run is 2.4 us, at a 16 ps step
    * because only the integrator is read
    alterparam vhold = $start
    alterparam vint0 = $start
    alterparam rhold = 1e12
    reset
    tran 16p 2400n 1180n 16p
    let vint = v(xdut.xcore.xamp.vint)
    let first = -1
    let second = -1
    let third = -1
    meas tran first avg vint from=1180n to=1200n
    meas tran second avg vint from=1780n to=1800n
    meas tran third avg vint from=2380n to=2400n
    let settled = third
    let curve = first + third - 2 * second
    if first >= 0 & second >= 0 & third >= 0 & abs(curve) > 1e-6
      let ratio = (third - second) / (second - first)
      let limit = first * third - second * second
      if ratio > 0 & ratio < 1 & abs(limit / curve - third) < 0.02
        let settled = limit / curve
      end
    end
    set settled = "$&settled"
    echo "$&first $&second $&third $settled" > settle_{$code}_free.txt

    * check run from the settled voltage, as long as a tune point, for the start-up dip
    alterparam vhold = $settled
    alterparam vint0 = $settled
    reset
    tran 8p 80n 0 8p
    let vd = v(outp) - v(outn)
    let vint = v(xdut.xcore.xamp.vint)
    wrdata settle_{$code}.dat vd vint
    echo "$code $settled $found settle_{$code}.dat settle_{$code}_fine.txt" >> points.txt
  end
end
.endc
.end
