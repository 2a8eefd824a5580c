* three fingers of one device, one turned round, and a neighbour on another gate
.subckt pair d s g1 g2 b
X0 d g1 s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=5 l=0.15
X1 s g1 d b sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0 ps=0 w=5 l=0.15
X2 d g1 s b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1k ps=2k w=5 l=0.15
X3 d g2 s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.15
X4 d g1 s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.5
X5 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 d s 1.5e-15
.ends pair
