* pair, extracted by Magic, fingers merged
.subckt pair vdd vss in out tail
XM1 out in tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
X4 out vdd vss sky130_fd_pr__res_high_po_0p35 l=9.3
C0 in out 0.25p
C1 out vss 1.5f
.ends pair
