vco_ind against the single-ended pi model
.include cells/vco.spice

* dcm model, driven across p and n
xind p n ct 0 vco_ind
idiff n p dc 0 ac 1
* tank common mode on the centre tap, an AC ground under differential drive by symmetry
vct ct 0 {vdd - 0.8}

* usual pi model: same L_diff and R, C_ox/2 at each end, n grounded
lpi pp pm 2.0n
rpi1 pm pq sky130_fd_pr__res_generic_m5 w=12 l=800
rpi2 pq 0 sky130_fd_pr__res_generic_m5 w=12 l=800
cpi1 pp ps1 76f
rpis1 ps1 0 60
cpi2 0 ps2 76f
rpis2 ps2 0 60
cpimm pp 0 20.5f
ise 0 pp dc 0 ac 1

.control
set num_threads=1
ac lin 20 90meg 110meg
let xd = imag(v(p) - v(n))
meas ac xl_100 find xd at=100meg
let l_diff_nh = xl_100 / (2 * pi * 100e6) * 1e9
echo "l_diff_nh = $&l_diff_nh"
ac lin 3 2.39g 2.41g
let xq = imag(v(p) - v(n))
let rq = real(v(p) - v(n))
meas ac zi_24 find xq at=2.4g
meas ac zr_24 find rq at=2.4g
let q_diff = zi_24 / zr_24
echo "q_diff = $&q_diff"
ac dec 400 1g 100g
let zdd = imag(v(p) - v(n))
let zse = imag(v(pp))
meas ac srf_diff when zdd=0 fall=1
meas ac srf_se when zse=0 fall=1
let srf_ratio = srf_diff / srf_se
let srf_diff_ghz = srf_diff / 1e9
echo "srf_diff_ghz = $&srf_diff_ghz"
echo "srf_ratio = $&srf_ratio"
.endc
.end
