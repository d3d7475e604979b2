switching: bridge and bias at a fixed code, drain current of each switch

.include $ROOT/benches/frontend.spice
.include $ROOT/circuits/harvest_core.spice

.param frequency=2.4e9
.param t_from=400n
.param t_stop=500n
.csparam t_from={t_from}

* RF SOURCE
Brf emf 0 V={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}*min(time/20n,1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50

* FRONT END AND CORE
* The sense path is idle, with its controls held low.
Xfrontend in rfp rfn lxp_fe lxn_fe frontend
Vprobe_lxp lxp_fe lxp 0
Vprobe_lxn lxn_fe lxn 0
Xcore rfp rfn lxp lxn vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 0 0 0 0 cmp vddc 0 harvest_core
Rload vout 0 {rload}
Vddc vddc 0 pwl(0 0 10n {vdd})

* SELECT LINES
* One high at code, each through 1 kOhm into 10 fF.
Vsel0 sel0_source 0 pwl(0 0 20n 0 21n {(code == 0) * vdd})
Rsel0 sel0_source sel0 1k
Csel0 sel0 0 10f
Vsel1 sel1_source 0 pwl(0 0 20n 0 21n {(code == 1) * vdd})
Rsel1 sel1_source sel1 1k
Csel1 sel1 0 10f
Vsel2 sel2_source 0 pwl(0 0 20n 0 21n {(code == 2) * vdd})
Rsel2 sel2_source sel2 1k
Csel2 sel2 0 10f
Vsel3 sel3_source 0 pwl(0 0 20n 0 21n {(code == 3) * vdd})
Rsel3 sel3_source sel3 1k
Csel3 sel3 0 10f
Vsel4 sel4_source 0 pwl(0 0 20n 0 21n {(code == 4) * vdd})
Rsel4 sel4_source sel4 1k
Csel4 sel4 0 10f
Vsel5 sel5_source 0 pwl(0 0 20n 0 21n {(code == 5) * vdd})
Rsel5 sel5_source sel5 1k
Csel5 sel5 0 10f
Vsel6 sel6_source 0 pwl(0 0 20n 0 21n {(code == 6) * vdd})
Rsel6 sel6_source sel6 1k
Csel6 sel6 0 10f
Vsel7 sel7_source 0 pwl(0 0 20n 0 21n {(code == 7) * vdd})
Rsel7 sel7_source sel7 1k
Csel7 sel7 0 10f

.save v(vout) v(xcore.dp) v(xcore.dn) i(vprobe_lxp) i(vprobe_lxn) v(xcore.gn1) v(xcore.gp1)
+ @m.xcore.xbridge.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xbridge.xmn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xbridge.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xbridge.xmp2.msky130_fd_pr__pfet_01v8[id]

.tran 5p {t_stop} 0 20p

.control
run

* LAST 100 NS
let window_start = mean(time lt t_from) * length(time)
let window_end = length(time) - 1
setplot new
let window_time = tran1.time[tran1.window_start, tran1.window_end]
let v_out = tran1.v(vout)[tran1.window_start, tran1.window_end]
let v_dp = tran1.v(xcore.dp)[tran1.window_start, tran1.window_end]
let v_dn = tran1.v(xcore.dn)[tran1.window_start, tran1.window_end]
let v_gn1 = tran1.v(xcore.gn1)[tran1.window_start, tran1.window_end]
let v_gp1 = tran1.v(xcore.gp1)[tran1.window_start, tran1.window_end]
let i_dp = tran1.i(vprobe_lxp)[tran1.window_start, tran1.window_end]
let i_dn = tran1.i(vprobe_lxn)[tran1.window_start, tran1.window_end]
let i_mn1 = tran1.@m.xcore.xbridge.xmn1.msky130_fd_pr__nfet_01v8[id][tran1.window_start, tran1.window_end]
let i_mn2 = tran1.@m.xcore.xbridge.xmn2.msky130_fd_pr__nfet_01v8[id][tran1.window_start, tran1.window_end]
let i_mp1 = tran1.@m.xcore.xbridge.xmp1.msky130_fd_pr__pfet_01v8[id][tran1.window_start, tran1.window_end]
let i_mp2 = tran1.@m.xcore.xbridge.xmp2.msky130_fd_pr__pfet_01v8[id][tran1.window_start, tran1.window_end]
setscale window_time
set wr_singlescale
set wr_vecnames
wrdata switching.dat v_out v_dp v_dn v_gn1 v_gp1 i_dp i_dn i_mn1 i_mn2 i_mp1 i_mp2
.endc

.end
