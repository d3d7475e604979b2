* Charge-domain sense front end for the comparator

.subckt sense vout en sample swap vref vdh inp inm vddc vss

* DIVIDER
* The hold cap must settle within one sample, so a kept step does not carry
* into the next comparison. The charge also returns through vref's own
* source, so tau is near 29 ns at slow_cold, and a 100 ns sample leaves
* about 3% of the step.
XRT vout vdh vss sky130_fd_pr__res_high_po_0p35 l=19.2 $ 20 kOhm, 18.5 uA at 0.74 V with XRB
XRB vdh bottom vss sky130_fd_pr__res_high_po_0p35 l=19.2 $ 20 kOhm
XEN bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 kOhm, 2% of the lower leg

* REPLICA OF THE DIVIDER OUTPUT
* The matched cap returns through the same two resistors as vdh, so a strobe
* kick settles with the same 10 kOhm and poly stray on both held nodes. Both
* go to vss, the AC ground that vout also is. Returning them to vref instead
* left vref's 10 kOhm in series and put 26 mV between the kicked nodes.
* XREN copies the enable switch into the lower leg. The strobe lifts both
* held nodes by about 0.15 V, and with XEN's 0.5 kOhm in vdh's lower leg
* alone held fell back more slowly than matched, 0.65 mV toward "better" at
* fast_hot that the swap does not cancel.
XRRT replica vss vss sky130_fd_pr__res_high_po_0p35 l=19.2 $ copy of XRT
XRRB replica replica_bottom vss sky130_fd_pr__res_high_po_0p35 l=19.2 $ copy of XRB
XREN replica_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XEN, no DC current

* HOLD CAPS
* Four 16 um units a side, drawn as one common-centroid array
XCH1 vdh held sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 2 pF in four units, three times the comparator input
XCH2 vdh held sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCH
XCH3 vdh held sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCH
XCH4 vdh held sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCH
XCM1 replica matched sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCM, matched to XCH
XCM2 replica matched sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCM
XCM3 replica matched sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCM
XCM4 replica matched sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of XCM

* RESET TO VREF
XSH held sample vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kOhm at 0.3 V, small next to 10 kOhm
XSM matched sample vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XSH

* IDLE HOLD
* Both held nodes are kept at vref while en is low, so the first sample of a
* search starts from the same charge as every later one.
XIP enb en vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverse of en
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local inverse of en
XKH held enb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it has all of idle time
XKM matched enb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XKH

* INPUT SWAP
XSWP swapb swap vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverse of swap
XSWN swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local inverse of swap
XA1 held swapb inp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ carries the strobe kick, and at 0.5 um its mismatch gave the two decisions of a trial 1 mV of offset that the swap does not cancel
XA2 matched swapb inm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to XA1
XB1 held swap inm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to XA1
XB2 matched swap inp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to XA1

.ends sense
