.subckt harvest_core rfp rfn lxp lxn vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe cmp vddc vss

* RECTIFIER AND BIAS
Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp vss bridge
Xbias rfp rfn vout vdp vdn vbn vbp vss biasgen

* CALIBRATION PATH
Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdp vdn vref vddc vss dac
Xsense vout en sample swap vref vdh inp inm vddc vss sense
Xcomparator inp inm strobe vddc vss cmp comparator

* ESTIMATED WIRE LOADS
* Drains carry the branch current from the tuning caps to both switches,
* gates run from the coupling caps across the bridge.
Cwire_dp dp vss 25f
Cwire_dn dn vss 25f
Cwire_gn1 gn1 vss 10f
Cwire_gn2 gn2 vss 10f
Cwire_gp1 gp1 vss 10f
Cwire_gp2 gp2 vss 10f
Cwire_vout vout vss 20f

.ends harvest_core
