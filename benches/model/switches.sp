model block: bridge switch conductance and current against gate voltage

.include @HEADER@
.include @NETLIST@

.param vout_test=@PMOS_SOURCE@

Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge

* PORTS
Vrfp rfp 0 0
Vrfn rfn 0 0
Rlxp lxp 0 1g
Rlxn lxn 0 1g
Vout vout 0 {vout_test}
Vdp dp 0 @VDS_LOW@
Vdn dn 0 @VDS_LOW@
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
* Gate swept with the drain @VDS_LOW@ V above the source, the other switches off.
dc Vgn1 0 1.8 0.05
let gs = v(gn1)
let g = -i(Vdp) / @VDS_LOW@
wrdata switches_mn1.dat gs g
dc Vgn2 0 1.8 0.05
let gs = v(gn2)
let g = -i(Vdn) / @VDS_LOW@
wrdata switches_mn2.dat gs g

* NMOS AT A HIGH DRAIN
* The drain at @VDS_HIGH@ V, near VOUT, where the switch turns on at the upper codes.
alter Vdp dc = @VDS_HIGH@
alter Vdn dc = @VDS_HIGH@
dc Vgn1 0 1.8 0.025
let gs = v(gn1)
let id = -i(Vdp)
wrdata switches_mn1_high.dat gs id
dc Vgn2 0 1.8 0.025
let gs = v(gn2)
let id = -i(Vdn)
wrdata switches_mn2_high.dat gs id

* PMOS
* Drains @VDS_LOW@ V below vout, gates swept down from vout.
alter Vdp dc = @PMOS_DRAIN_LOW@
alter Vdn dc = @PMOS_DRAIN_LOW@
dc Vgp1 0 1.8 0.05
let gs = @PMOS_SOURCE@ - v(gp1)
let g = i(Vdp) / @VDS_LOW@
wrdata switches_mp1.dat gs g
dc Vgp2 0 1.8 0.05
let gs = @PMOS_SOURCE@ - v(gp2)
let g = i(Vdn) / @VDS_LOW@
wrdata switches_mp2.dat gs g

* PMOS AT A HIGH DRAIN
alter Vdp dc = @PMOS_DRAIN_HIGH@
alter Vdn dc = @PMOS_DRAIN_HIGH@
dc Vgp1 0 1.8 0.025
let gs = @PMOS_SOURCE@ - v(gp1)
let id = i(Vdp)
wrdata switches_mp1_high.dat gs id
dc Vgp2 0 1.8 0.025
let gs = @PMOS_SOURCE@ - v(gp2)
let id = i(Vdn)
wrdata switches_mp2_high.dat gs id
.endc

.end
