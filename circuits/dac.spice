* 3-bit gate bias DAC

.subckt dac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdn vref vddc vss

* STRING
* Twelve 6 kOhm res_high_po segments, about 25 uA at 1.8 V
XR11 vddc u11 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ 6 kOhm, 0.69 um wide for matching
XR10 u11 t0 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR9 t0 t1 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR8 t1 t2 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR7 t2 t3 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR6 t3 t4 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR5 t4 t5 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR4 t5 t6 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR3 t6 t7 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR2 t7 vref vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR1 vref u1 vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same
XR0 u1 vss vss sky130_fd_pr__res_high_po_0p69 l=11.6 $ same

* SELECT COMPLEMENTS
* Taps 0 to 2 sit too high for an NMOS with its gate at VDDC, so the codes that
* use them (5 to 7) need the inverse select for a PMOS.
XI5P selb5 sel5 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives one switch gate
XI5N selb5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, drives one switch gate
XI6P selb6 sel6 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives one switch gate
XI6N selb6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, drives one switch gate
XI7P selb7 sel7 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives one switch gate
XI7N selb7 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, drives one switch gate

* VDN SWITCHES
XM0 t7 sel0 vdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kOhm at 0.41 V, slow_cold
XM1 t6 sel1 vdn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kOhm at 0.54 V, slow_cold
XM2 t5 sel2 vdn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 kOhm at 0.68 V, slow_cold
XM3 t4 sel3 vdn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt, about 2.5 kOhm at 0.81 V, slow_cold
XM4 t3 sel4 vdn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt and wide, its gate drive is under 0.4 V at slow_cold
XQ5 t2 selb5 vdn vddc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.8 kOhm at 1.08 V, slow_cold
XQ6 t1 selb6 vdn vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 kOhm at 1.22 V, slow_cold
XQ7 t0 selb7 vdn vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 kOhm at 1.35 V, slow_cold

.ends dac
