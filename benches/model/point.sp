model point: bridge, bias generator and DAC at one held code

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/frontend.spice

.param frequency=2.4e9
.param pin_dbm=@PIN_DBM@
.param rload=@RLOAD@
.param code=@CODE@
.param t_stop=@T_STOP@
.csparam t_stop={t_stop}

* RF SOURCE
Brf emf 0 V={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}*min(time/20n,1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50

* FRONT END AND BLOCKS
Xfrontend in rfp rfn lxp lxn frontend
Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge
Xbias rfp rfn vout vdn vbn vbp vddc 0 biasgen
Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdn vref vddc 0 dac
Rload vout 0 {rload}

* CONTROL SUPPLY
Vddc vddc 0 pwl(0 0 10n {vdd})

* SELECT LINES
* The held code rises after the control supply, each line through 1 kOhm into 10 fF.
Vsel0 sel0_source 0 pwl(0 0 15n 0 16n {(code == 0) * vdd})
Rsel0 sel0_source sel0 1k
Csel0 sel0 0 10f
Vsel1 sel1_source 0 pwl(0 0 15n 0 16n {(code == 1) * vdd})
Rsel1 sel1_source sel1 1k
Csel1 sel1 0 10f
Vsel2 sel2_source 0 pwl(0 0 15n 0 16n {(code == 2) * vdd})
Rsel2 sel2_source sel2 1k
Csel2 sel2 0 10f
Vsel3 sel3_source 0 pwl(0 0 15n 0 16n {(code == 3) * vdd})
Rsel3 sel3_source sel3 1k
Csel3 sel3 0 10f
Vsel4 sel4_source 0 pwl(0 0 15n 0 16n {(code == 4) * vdd})
Rsel4 sel4_source sel4 1k
Csel4 sel4 0 10f
Vsel5 sel5_source 0 pwl(0 0 15n 0 16n {(code == 5) * vdd})
Rsel5 sel5_source sel5 1k
Csel5 sel5 0 10f
Vsel6 sel6_source 0 pwl(0 0 15n 0 16n {(code == 6) * vdd})
Rsel6 sel6_source sel6 1k
Csel6 sel6 0 10f
Vsel7 sel7_source 0 pwl(0 0 15n 0 16n {(code == 7) * vdd})
Rsel7 sel7_source sel7 1k
Csel7 sel7 0 10f

.save v(vout) v(vbn) v(vbp)

.control
set num_threads=1
* VOUT over the last two spans of 100 ns, 240 whole RF cycles each, so the
* report can tell a settled point from a drifting one.
tran 10p $&t_stop 0 20p
let last_to = t_stop
let last_from = t_stop - 100n
let early_from = t_stop - 200n
meas tran vout_mean avg v(vout) from=$&last_from to=$&last_to
meas tran vout_early avg v(vout) from=$&early_from to=$&last_from
meas tran vbn_mean avg v(vbn) from=$&last_from to=$&last_to
meas tran vbp_mean avg v(vbp) from=$&last_from to=$&last_to
echo "vout_v = $&vout_mean" > point.txt
echo "vout_early_v = $&vout_early" >> point.txt
echo "vbn_v = $&vbn_mean" >> point.txt
echo "vbp_v = $&vbp_mean" >> point.txt
.endc

.end
