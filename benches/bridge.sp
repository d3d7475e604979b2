bridge: 6 dBm at 2.4 GHz into 250 ohm, gate bias from bench sources

.include $ROOT/benches/frontend.spice

.param frequency=2.4e9
.param pin_dbm=6
.param rload=250
.param pav={1e-3*pow(10, pin_dbm/10)}

* RF SOURCE
* Available power pin_dbm from 50 ohm, envelope rising over 20 ns.
Brf emf 0 V={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}*min(time/20n,1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50
Xfrontend in rfp rfn lxp lxn frontend

* BRIDGE
Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge
Rload vout 0 {rload}

* GATE BIAS
* Each level behind 15 kOhm, the output resistance of the bias generator.
* The PMOS level follows VOUT, as the generator's does.
Vbias_n bias_n_source 0 {bias_n}
Rbias_n bias_n_source vbn 15k
Bbias_p bias_p_source 0 V=v(vout) - {bias_p}
Rbias_p bias_p_source vbp 15k

.tran 5p 400n 0 20p
.save v(vout) v(pce)

* PCE over whole RF cycles, 300 to 400 ns
Bpce pce 0 V=100 * v(vout) * v(vout) / ({rload} * {pav})
.meas tran pce_pct avg v(pce) from=300n to=400n

.end
