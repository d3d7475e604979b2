* pair, extracted by Magic, fingers merged
.subckt pair vdd vss in out tail
XM1 out in tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
X1 out vdd tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
X2 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.33 as=0.62 pd=2.33 ps=4.62
.ends pair
