.subckt biasgen rfp rfn vout vdp vdn vbn vbp vss

* NEGATIVE SUPPLY
* The wells of this leg sit on vout. The taps rise a few hundred mV above vss
* while the clamps are weak, and a well on vss would forward-bias them.
XCT3 rfp tap3 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF, small so the limiter draws little at 10 dBm
XCT4 rfn tap4 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF
XCG3 rfp boost3 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74 $ 15 fF, drives only the rectifier gate
XCG4 rfn boost4 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74 $ 15 fF
XMA1 vss tap4 tap3 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cross-coupled clamp, wide to hold the tap within 0.3 V of vout at start-up
XMA2 vss tap3 tap4 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cross-coupled clamp
XMB1 tap3 boost3 negative vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier, 2 um is enough for its sub-uA load
XMB2 tap4 boost4 negative vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier
XMG1 negative boost4 boost3 vout sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate clamp, 3 um for the same start-up limit
XMG2 negative boost3 boost4 vout sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate clamp
XMN vss vout negative vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limiter, long so it draws little at 0 dBm
XCNG negative vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF hold

* NMOS BIAS
XR1 vdn vbn vss sky130_fd_pr__res_high_po w=0.35 l=44.3 $ 45 kOhm, about 12 uA from the DAC at code 7
XCF vdn vbn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, speeds up the code step to the gates
XR2 vout vbn vss sky130_fd_pr__res_high_po w=0.35 l=59.6 $ 60 kOhm, holds vbn without VDDC
XR4 vbn vss vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 121 kOhm, places 0.66 V at code 3 and 6 dBm

* PMOS BIAS
* MF level-shifts vdp by one NMOS gate voltage without loading the DAC. At the
* high codes it turns off, and vbp follows the negative supply, which carries
* no other load, so the supply reaches about -0.2 V at 0 dBm.
XMF vout vdp shift vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel for its higher threshold, a 0.85 V shift
XR5 shift negative vss sky130_fd_pr__res_high_po w=0.35 l=11.09 $ 12 kOhm, about 25 uA from vout for a low follower impedance
XR6 shift vbp vss sky130_fd_pr__res_high_po w=0.35 l=1.03 $ 2 kOhm
XR8 negative vbp vss sky130_fd_pr__res_high_po w=0.35 l=99.6 $ 100 kOhm
* The DAC output floats without VDDC. The pull-down holds the follower off then.
XR9 vdp vss vss sky130_fd_pr__res_high_po w=0.35 l=502 $ 500 kOhm, 2 uA from the DAC

.ends biasgen
