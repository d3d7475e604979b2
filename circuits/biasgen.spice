.subckt biasgen rfp rfn vout vdp vdn vbn vbp vss

* POSITIVE DETECTOR
* Full-wave doubler on small taps, so the diodes never see the full input swing.
XCT1 rfp tap1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 60 fF, small beside the gate coupling caps on the same inputs
XCT2 rfn tap2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 60 fF
XMC1 vss vss tap1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum size for the sub-uA load
XMC2 vss vss tap2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XMR1 tap1 tap1 peak vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rectifier, minimum size
XMR2 tap2 tap2 peak vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rectifier
XCPK peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF hold

* NEGATIVE DETECTOR
* Every device of this leg is a PMOS with its n-well on vss, so no junction is
* forward biased when the output goes below vss. MA1/MA2 pull each tap to vss
* while the other tap is low, and MN limits the output near -0.3 V above 6 dBm.
XCT3 rfp tap3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 60 fF
XCT4 rfn tap4 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 60 fF
XMA1 vss tap4 tap3 vss sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled clamp, 4 um keeps its drop near 0.1 V
XMA2 vss tap3 tap4 vss sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled clamp
XMB1 tap3 tap3 negative vss sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rectifier, wide for a low drop at a few uA
XMB2 tap4 tap4 negative vss sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rectifier
XMN negative negative vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limiter, narrow so it draws little below 6 dBm
XCNG negative vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF hold

* NMOS BIAS
XR1 vdn vbn vss sky130_fd_pr__res_high_po w=0.35 l=26.18 $ 27 kOhm, with the DAC source a weight near 0.5 for vdn
XR2 vout vbn vss sky130_fd_pr__res_high_po w=0.35 l=89.56 $ 90 kOhm
XR3 peak vbn vss sky130_fd_pr__res_high_po w=0.35 l=180.11 $ 180 kOhm, lifts vbn above 6 dBm and without VDDC
XR4 vbn vss vss sky130_fd_pr__res_high_po w=0.35 l=88.56 $ 89 kOhm, places 0.65 V at code 3 and 6 dBm

* PMOS BIAS
* The follower level-shifts vdp by one NMOS gate voltage without loading the DAC,
* so vbp moves with vdp at a weight near 0.5 and still reaches 0 V at high codes.
XMF vout vdp shift vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel for its higher threshold, a 0.85 V shift
XR5 shift negative vss sky130_fd_pr__res_high_po w=0.35 l=11.09 $ 12 kOhm, about 25 uA from vout for a low follower impedance
XR6 shift vbp vss sky130_fd_pr__res_high_po w=0.35 l=1.03 $ 2 kOhm, keeps the gate settling under 60 ns
XR7 vout vbp vss sky130_fd_pr__res_high_po w=0.35 l=99.6 $ 100 kOhm, raises vbp with VOUT against stress
XR8 negative vbp vss sky130_fd_pr__res_high_po w=0.35 l=99.6 $ 100 kOhm
* The DAC output floats without VDDC. The pull-down holds the follower off then.
XR9 vdp vss vss sky130_fd_pr__res_high_po w=0.35 l=502 $ 500 kOhm, 2 uA from the DAC

.ends biasgen
