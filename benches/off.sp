off: supply current with en low, every band switch driven both ways
.include cells/vco.spice
.include cells/vco_bias.spice
.include cells/vco_ind.spice
.param vt=0.9 rail=0 enable=0 rsource=10k b0=0 b1=0 b2=0 regulate=0
.include benches/vco_fixture.spice

.control
set num_threads=1
save vsup#branch
* aac both ways, because en low must leave the loop idle in either mode
foreach code 0 1
  foreach mode 0 1
    alterparam b0 = $code
    alterparam b1 = $code
    alterparam b2 = $code
    alterparam regulate = $mode
    reset
    tran 100p 400n 0 1n
    let isup = -vsup#branch
    meas tran idd_off avg isup from=300n to=400n
    let idd_off_ua = idd_off * 1e6
    echo "band code $code$code$code, aac $mode"
    echo "idd_off_ua = $&idd_off_ua"
  end
end
.endc
.end
