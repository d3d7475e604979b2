.subckt pair vdd vss in out tail

XM1 out in tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 $ input switch
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
XR1 out vdd vss sky130_fd_pr__res_high_po w=0.35 l=9.3

.ends pair
