model block: bridge switch conductance against gate voltage, and the gate feeds

.include @HEADER@
.include @NETLIST@

.param vds_test=0.05
.param vout_test=1.8

Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge

* PORTS
Vrfp rfp 0 0
Vrfn rfn 0 0
Rlxp lxp 0 1g
Rlxn lxn 0 1g
Vout vout 0 {vout_test}
Vdp dp 0 {vds_test}
Vdn dn 0 {vds_test}
Vgn1 gn1 0 0
Vgn2 gn2 0 0
Vgp1 gp1 0 {vout_test}
Vgp2 gp2 0 {vout_test}
Vvbn vbn 0 0
Vvbp vbp 0 {vout_test}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* NMOS
* Gate swept with the drain 50 mV above the source, the other switches off.
dc Vgn1 0 1.8 0.05
let gs = v(gn1)
let g = -i(Vdp) / 0.05
wrdata switches_mn1.dat gs g
dc Vgn2 0 1.8 0.05
let gs = v(gn2)
let g = -i(Vdn) / 0.05
wrdata switches_mn2.dat gs g

* PMOS
* Drains 50 mV below vout, gates swept down from vout.
alter Vdp dc = 1.75
alter Vdn dc = 1.75
dc Vgp1 0 1.8 0.05
let gs = 1.8 - v(gp1)
let g = i(Vdp) / 0.05
wrdata switches_mp1.dat gs g
dc Vgp2 0 1.8 0.05
let gs = 1.8 - v(gp2)
let g = i(Vdn) / 0.05
wrdata switches_mp2.dat gs g
.endc

.end
