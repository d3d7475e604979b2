.subckt biasgen rfp rfn vout vdn vbn vbp vddc vss

* NEGATIVE SUPPLY
* The wells of this leg sit on vout. The taps rise a few hundred mV above vss
* while the clamps are weak, and a well on vss would forward-bias them.
XCT3 rfp tap3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF, the pump must charge 3 pF of PMOS gate bias within microseconds at slow_cold, 0 dBm
XCT4 rfn tap4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
XCG3 rfp boost3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, keeps most of the RF swing on the rectifier gate against its wiring
XCG4 rfn boost4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF
XMA1 vss tap4 tap3 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cross-coupled clamp, wide to hold the tap within 0.3 V of vout at start-up
XMA2 vss tap3 tap4 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cross-coupled clamp
XMB1 tap3 boost3 negative vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier, 2 um is enough for its sub-uA load
XMB2 tap4 boost4 negative vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier
XMG1 negative boost4 boost3 vout sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate clamp, 3 um for the same start-up limit
XMG2 negative boost3 boost4 vout sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate clamp
XMN vss vout negative vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limiter, long so it draws little at 0 dBm
XCNG negative vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF hold

* NMOS BIAS
* vbn is a replica of the switch threshold plus a fifth of the DAC tap, so the
* code only trims what the replica does not track.
XMRN vrn vrn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch length, sized for 0.52 V at 6 uA so code 3 is best at typical
XRFV vddc vrn vss sky130_fd_pr__res_high_po w=0.35 l=199.5 $ 200 kOhm, 6 uA from VDDC
XRA vrn vbn vss sky130_fd_pr__res_high_po w=0.35 l=49.5 $ 50 kOhm, with XRB a DAC weight of 0.2, 30 mV a code
XRB vdn vbn vss sky130_fd_pr__res_high_po w=0.35 l=199.5 $ 200 kOhm
XCB vdn vbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF, a quarter of the rest of vbn's load, so a code step arrives at once

* FALL AT HIGH POWER
XMST vbn vout steal vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off below 0.5 V of vout, lowers vbn by about 0.1 V at 10 dBm
XRST steal vss vss sky130_fd_pr__res_high_po w=0.35 l=249.5 $ 250 kOhm, sets that slope

* FLOOR FROM VOUT
* At 10 dBm into 450 ohm the drain reaches 1.7 V while the gate swings 0.9 V
* below vbn, so vbn is held near vout less one follower drop. The follower
* needs no VDDC, and the two caps carry vbn up with vout while RF arrives
* before the control supply.
XRD1 vout floor vss sky130_fd_pr__res_high_po w=0.35 l=19.5 $ 20 kOhm, floor gate at 0.92 vout
XRD2 floor vss vss sky130_fd_pr__res_high_po w=0.35 l=229.5 $ 230 kOhm
XCD vout floor sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, full vout step on the follower gate
XMFL vout floor vbn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, it lifts vbn against the stealer within a few ns
XCVO vout vbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, carries vbn up with vout at power-up

* PMOS BIAS
* vbp sits one PMOS diode below vout, which tracks the switch threshold over
* process and temperature. At low power the diode is off and the pull-down
* takes vbp to the negative supply.
XMRP vbp vbp vout vout sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch length, 0.68 V at 5 uA, the best source-gate bias at typical
XRH vbp negative vss sky130_fd_pr__res_high_po w=0.35 l=59.5 $ 60 kOhm, carries the switch gates' 0.5 uA to the pump with 30 mV

.ends biasgen
