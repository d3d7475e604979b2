* PMOS-input StrongARM comparator with a precharged tail reservoir and SR latch

.subckt comparator inp inm strobe vddc vss cmp

* STROBE INVERSION
XIP strobeb strobe vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge for the tail switch
XIN strobeb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the pull-up

* RESET RELEASE
* The resets let go over about 2 ns while the tail rises, so the pair's
* channel charge is drawn through them and not through drain junctions
* forward-biased below vss. Released with strobeb, x1 and x2 fell to -0.6 V.
XRP resetb strobe vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets come back at once
XRN resetb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow pull-down, 0.4 V of dip with l=1

* TAIL RESERVOIR
* The stack draws only the charge stored while strobe is low, so the tail
* falls as the pair integrates and the integration stops by itself. The
* floating held nodes move by about 0.1 V at typical, both together.
XCT charge vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 392 fF, so the drawn latch still decides within 20 ns at slow_cold
XPC charge strobe vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the reservoir in a few ns
XPT tail strobeb charge vddc sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the rise of the tail, drawn 1/0.5 took 21 ns at slow_cold and 1/0.25 gave over 2.5 mV of sigma at fast_hot

* TAIL KEEPER
* XKT holds the tail where the pair passes its current, so every strobe
* starts from the same tail. Left floating, the tail leaked away through the
* pair to 0.55 V after a long precharge but only to 0.8 V in the 50 ns
* between the two strobes of a trial, so the two decisions had different
* offsets and the swap did not cancel them, most at fast_hot.
XKT tail strobe charge vddc sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.1 uA at typical, only while strobe is low

* INPUT PAIR
XM1 x1 inp tail vddc sky130_fd_pr__pfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 120 um2, about 1.2 mV of the sigma at fast_hot
XM2 x2 inm tail vddc sky130_fd_pr__pfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XM1

* LATCH
XP3 o1 o2 x1 vddc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ largest share of the sigma in the sense block at 4 um, shortest lvt length
XP4 o2 o1 x2 vddc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XP3
XN3 o1 o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the mismatch coefficient of XP3
XN4 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XN3

* RESET
XR1 o1 resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um2, like XR3
XR2 o2 resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XR1
XR3 x1 resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um2, 3.3 mV sigma with minimum devices
XR4 x2 resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XR3

* OUTPUT INVERTERS
* Each latch node drives one inverter, and the SR latch hangs on the inverter
* outputs. Both inverters start high at every strobe, so o1 and o2 see the same
* load whatever the latch holds. With the NOR latch on o1 and o2 directly, the
* gate whose output was high pulled on its own latch node, so the drawn
* comparator's next decision leaned 0.4 mV toward the last one at typical.
* A high latch node only reaches the tail level, about 1.0 V at fast_hot, so
* its inverter conducts until precharge. The comparator then averages 3 uA at
* typical and 14 uA at fast_hot over a trial.
XI1N o1b o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up at a 1.0 V input
XI1P o1b o1 vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XI2N o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XI1N
XI2P o2b o2 vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matched to XI1P

* SR LATCH
* NAND pair. o2 rises when inp is above inm and sets cmp through o2b, o1
* clears it through o1b, and both inverter outputs sit high during
* precharge, so the decision is held.
XS1P cmpb o1b vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS2P cmpb cmp vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS1N cmpb o1b s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long enough for a via on each strip
XS2N s1 cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS3P cmp o2b vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS1P
XS4P cmp cmpb vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS2P
XS3N cmp o2b s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS1N
XS4N s2 cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS2N

.ends comparator
