* StrongARM comparator with PMOS input pair and SR output latch

.subckt comparator inp inm strobe vddc vss cmp

* STROBE INVERSION
XIP strobeb strobe vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives five gates in a few ns
XIN strobeb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the pull-up

* TAIL
* The pair's channel charge kicks both floating inputs about 0.4 V up at the
* strobe and below ground when it falls. A weaker tail halves the kick but
* misses 20 ns at slow_cold.
XT tail strobeb vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair current of about 100 uA, decision in 5 ns at typical

* INPUT PAIR
* The lvt pair keeps its overdrive at 0.3 V common mode at slow_cold, where a
* standard pfet is near 1 V threshold. Its area sets the offset (10.9 mV um per device).
XM1 d1 inp tail vddc sky130_fd_pr__pfet_01v8_lvt w=32 l=2.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 80 um2, 1.7 mV pair sigma
XM2 d2 inm tail vddc sky130_fd_pr__pfet_01v8_lvt w=32 l=2.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XM1

* CROSS-COUPLED LATCH
XM3 o1 o2 d1 vddc sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching
XM4 o2 o1 d2 vddc sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3
XM5 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than minimum for matching
XM6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5

* PRECHARGE TO VSS
XR1 o1 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears a node in well under 10 ns
XR2 o2 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XR1
XR3 d1 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XR1
XR4 d2 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XR1

* SR LATCH
* NOR pair, set by o2 (inp above inm) and reset by o1. Both inputs sit low
* during precharge, so the last decision is held.
XS1P s1 o1 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nfet width
XS2P cmp cmpb s1 vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XS1N cmp o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS2N cmp cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS3P s2 o2 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XS1P
XS4P cmpb cmp s2 vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XS2P
XS3N cmpb o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS1N
XS4N cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS2N

.ends comparator
