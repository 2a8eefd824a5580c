openloop: the core with aac low, its start-up, and aac toggled while it runs
.include cells/vco.spice
.param vt=0.9 rail=0 enable=0 rsource=10k b0=0 b1=0 b2=0 regulate=0 sigma=1u
.include benches/vco_fixture.spice

* tank noise as a seeded random current, 200 ps samples to keep the 16 ps step
inoise outn outp dc 0 ac 1 trrandom(2 200p 0 {sigma} 0)

.control
set num_threads=1
* the default sparse solver, because KLU breaks .noise
option sparse
noise v(outp,outn) inoise lin 41 2.0g 2.8g
setplot noise1
let density = mean(inoise_spectrum)
* white current of this density sampled every 200 ps
let sigma_a = density * sqrt(1 / (2 * 200e-12))
set sigma_value = "$&sigma_a"
alterparam sigma = $sigma_value
reset

* en rises at 20 ns with aac low, aac rises at 400 ns and is held high for 3 us, long enough
* for the loop to settle from the open-loop swing, then falls
let supply = @vsup[dc]
set supply_value = "$&supply"
alter @ven[pwl] = [ 0 0 20n 0 21n $supply_value ]
alter @vaac[pwl] = [ 0 0 400n 0 401n $supply_value 3400n $supply_value 3401n 0 ]
save v(outp) v(outn) v(en) v(aac) vsup#branch
tran 16p 3700n 0 16p
let vd = v(outp) - v(outn)
let isup = vsup#branch
wrdata openloop.dat vd isup v(en) v(aac)
.endc
.end
