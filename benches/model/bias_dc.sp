model block: NMOS gate bias against the DAC level and VOUT

.include @HEADER@
.include @NETLIST@

Xbias rfp rfn vout vdn vbn vbp vddc 0 biasgen

* PORTS
* vbn is a resistive sum of the replica, the DAC level and vout, with the
* stealer and the floor follower driven from vout, so RF is left off here.
Vrfp rfp 0 0
Vrfn rfn 0 0
Vout vout 0 0
Vdn vdn 0 0
Vddc vddc 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdn 0 1.8 0.1 Vout 0 2 0.1
let vdn_v = v(vdn)
let vout_v = v(vout)
let vbn_v = v(vbn)
wrdata bias_dc.dat vdn_v vout_v vbn_v
.endc

.end
