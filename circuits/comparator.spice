* Double-tail comparator with a charge-limited PMOS preamplifier and SR latch

.subckt comparator inp inm strobe vddc vss cmp

* STROBE INVERSION
XIP strobeb strobe vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three gates
XIN strobeb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the pull-up

* PREAMPLIFIER
* The pair runs from a reservoir charged to VDDC while strobe is low, not from
* the supply. It stops by itself near threshold once the reservoir is spent, so
* it integrates at high gm/Id and its channel never fills at full VDDC. This
* keeps the kick on the floating held nodes near 0.2 V, all of it common mode.
XCT charge vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, 14 ns decisions at slow_cold against 29 ns with 98 fF, and 162 fF halved the gain at fast_hot
XPC charge strobe vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills 72 fF in a few ns
XPT source strobeb charge vddc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop next to the pair
XM1 d1 inp source vddc sky130_fd_pr__pfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 120 um2, 1.4 mV pair sigma
XM2 d2 inm source vddc sky130_fd_pr__pfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XM1
XR1 d1 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ empties the integrator while strobe is low
XR2 d2 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XR1

* LATCH
* The integrators drive the latch inputs directly, so the latch starts when their
* common mode passes the lvt threshold and needs no delayed strobe.
XN1 x1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2, and wide for drive near threshold
XN2 x2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XN1
XN3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for matching
XN4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XN3
XP3 o1 o2 vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for matching
XP4 o2 o1 vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP3
XP5 o1 strobe vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ precharge, 50 ns available
XP6 o2 strobe vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XP5
XP7 x1 strobe vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the last decision from x1
XP8 x2 strobe vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XP7

* SR LATCH
* NAND pair. o2 falls when inp is above inm and sets cmp, o1 clears it, and
* both sit high during precharge, so the decision is held.
XS1P cmp o2 vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS2P cmp cmpb vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS1N cmp o2 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS2N s1 cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic device
XS3P cmpb o1 vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS1P
XS4P cmpb cmp vddc vddc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS2P
XS3N cmpb o1 s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS1N
XS4N s2 cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XS2N

.ends comparator
