.subckt bridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp vss

* SWITCHES
XMN1 dp gn1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 16 x 10 um, best PCE at 6 dBm for its drain capacitance
XMN2 dn gn2 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches MN1
XMP1 dp gp1 vout vout sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 2.5 x MN width for similar on-resistance
XMP2 dn gp2 vout vout sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ matches MP1

* TUNING
* Eq. 9 with C_P = 260 fF, alpha = 58 deg and 5.1 nH of differential inductance.
XCR1 lxp dp sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7 $ 1.04 pF
XCR2 lxn dn sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7 $ 1.04 pF

* GATE COUPLING
* Each branch is driven from the opposite input for the extra half cycle.
XCN1 rfn gn1 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF, about 0.75 of the input swing on the gate
XCN2 rfp gn2 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF
XCP1 rfn gp1 sky130_fd_pr__cap_mim_m3_1 w=21.07 l=21.07 $ 0.9 pF, holds the PMOS gate stress at 10 dBm near 1.9 V
XCP2 rfp gp2 sky130_fd_pr__cap_mim_m3_1 w=21.07 l=21.07 $ 0.9 pF

* GATE FEEDS
XRN1 vbn gn1 vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kOhm, 1% of the input power at 6 dBm
XRN2 vbn gn2 vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kOhm
XRP1 vbp gp1 vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kOhm
XRP2 vbp gp2 vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kOhm

* OUTPUT
* Sixteen 24.9 um units, eight on each side of the axis, because a MIM unit is at most 30 um.
XCO1 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF each, 20.1 pF in all against the ripple at twice the carrier
XCO2 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO3 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO4 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO5 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO6 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO7 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO8 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO9 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO10 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO11 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO12 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO13 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO14 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO15 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF
XCO16 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 1.26 pF

.ends bridge
