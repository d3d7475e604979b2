.subckt harvest_core rfp rfn lxp lxn vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe cmp vddc vss

* RECTIFIER AND BIAS
Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp vss bridge
Xbias rfp rfn vout vdn vbn vbp vddc vss biasgen

* CALIBRATION PATH
Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdn vref vddc vss dac
Xsense vout en sample swap vref vdh inp inm vddc vss sense
Xcomparator inp inm strobe vddc vss cmp comparator

.ends harvest_core
