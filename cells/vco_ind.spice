* vco_ind: centre-tapped symmetric inductor, distributed capacitance model
*
* geometry: octagonal symmetric spiral on metal5, 3 turns, width 12 um,
* spacing 1.6 um, outer diameter 190 um, track length 1497 um
* inductance (modified Wheeler, octagon): d_avg 150.8 um, fill 0.26, L_diff 2.0 nH
* C_ox: 17964 um2 at 6.32 aF/um2 plus 998 um of open edge at 38.85 aF/um = 152 fF
* C_mm, equation (11): four facing half-turn pairs, about 250 um each, sidewall
*   155 aF/um / (1.6 + 0.5) um = 73.8 aF/um, each pair weighted by the square of the
*   track share between the two half-turns (4/6, 2/6, 4/6, 2/6): 1.11 in all, so 20.5 fF
* r = 12 C_mm / C_ox = 1.62, SRF ratio against the pi model sqrt((6 + r)/(1 + r)) = 1.71
*
* halves of L_diff/(2(1 + k)) coupled by k give exactly L_diff across p and n.
* series loss is the kit's metal5 resistor, so its corners and 3.5e-3/K apply.
* the substrate split C_ox/6, 2C_ox/3, C_ox/6 gives C_ox/12 under differential drive.
.subckt vco_ind p n ct sub
.param ldiff=2.0n kpair=0.6 lhalf={ldiff/(2*(1+kpair))}
.param cox=152f cmm=20.5f rsub=60

* windings
l1 p a {lhalf}
l2 b n {lhalf}
k12 l1 l2 {kpair}
* effective AC length for Q 8 at 2.4 GHz, 27 C
r1 a ct sky130_fd_pr__res_generic_m5 w=12 l=800
r2 ct b sky130_fd_pr__res_generic_m5 w=12 l=800

* oxide to substrate
cp p sp {cox/6}
rp sp sub {rsub}
cc ct sc {2*cox/3}
rc sc sub {rsub/4}
cn n sn {cox/6}
rn sn sub {rsub}

* turn to turn
cmm p n {cmm}
.ends vco_ind
