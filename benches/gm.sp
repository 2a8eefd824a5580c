gm: small-signal admittance of the gm cell at its operating point
.include cells/vco.spice
.include cells/vco_gm.spice
.include cells/vco_var.spice

vsup vdd 0 {vdd}
xbias vdd iref vbn vbs istr vdd 0 vco_bias
xgm outp outn iref vbn vdd 0 vco_gm
* string load of the bias, as in the core
xvar varp varn vtune istr vdd 0 vco_var
vtsrc vtune 0 0.9
cvarp varp 0 1p
cvarn varn 0 1p
* the plates have no dc path of their own
xrvarp varp 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrvarn varn 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

* the tank inductor, and a second one alone to take out its admittance
xind outp outn ct 0 vco_ind
iac outn outp dc 0 ac 1
* its centre tap is grounded for a dc path, which a differential drive leaves unchanged
xalone alonep alonen 0 0 vco_ind
ialone alonen alonep dc 0 ac 1

.control
set num_threads=1
op
let tail_drain_v = v(xgm.tail)
echo "tail_drain_v = $&tail_drain_v"
ac lin 3 2.39g 2.41g
let omega = 2 * pi * frequency
let admittance = 1 / (v(outp) - v(outn)) - 1 / (v(alonep) - v(alonen))
let susceptance = imag(admittance) / omega
let conductance = real(admittance)
meas ac c_gm find susceptance at=2.4g
meas ac g_gm find conductance at=2.4g
let c_gm_pf = c_gm * 1e12
let g_gm_ms = g_gm * 1e3
echo "c_gm_pf = $&c_gm_pf"
echo "g_gm_ms = $&g_gm_ms"
.endc
.end
