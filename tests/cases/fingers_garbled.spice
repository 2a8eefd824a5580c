.subckt pair d s g b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=wide ps=1.5 w=5 l=0.15
.ends pair
