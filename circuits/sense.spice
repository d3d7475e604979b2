* Charge-domain sense front end for the comparator

.subckt sense vout en sample swap vref vdh inp inm vddc vss

* DIVIDER
XRT vout vdh vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50 kOhm, 7 uA at 0.7 V with XRB
XRB vdh bottom vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50 kOhm
XEN bottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm, 2% of the lower leg

* REPLICA OF THE DIVIDER OUTPUT
* The matched cap returns through the same two resistors as vdh, so a strobe
* kick settles with the same 25 kOhm and poly stray on both held nodes. Both
* go to vss, the AC ground that vout also is. Returning them to vref instead
* left vref's 10 kOhm in series and put 26 mV between the kicked nodes.
XRRT replica vss vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ copy of XRT
XRRB replica vss vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ copy of XRB

* HOLD CAPS
XCH vdh held sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, ten times the comparator input
XCM replica matched sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matched to XCH

* RESET TO VREF
XSH held sample vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kOhm at 0.3 V, small next to 25 kOhm
XSM matched sample vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XSH

* IDLE HOLD
* The matched cap must hold vref against a replica at 0 V. It is kept charged
* while en is low, because one 100 ns sample through 25 kOhm leaves 40 mV.
XIP enb en vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverse of en
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local inverse of en
XKM matched enb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it has all of idle time

* INPUT SWAP
XSWP swapb swap vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverse of swap
XSWN swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local inverse of swap
XA1 held swapb inp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, so injection stays far below the signal
XA2 matched swapb inm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matched to XA1
XB1 held swap inm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matched to XA1
XB2 matched swap inp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matched to XA1

.ends sense
