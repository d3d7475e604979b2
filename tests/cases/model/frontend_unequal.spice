.subckt frontend in rfp rfn lxp lxn
* Every inductor and capacitor carries its series loss for a Q of 30 at 2.4 GHz.

* LATTICE BALUN
* 97 ohm arms turn the 50 ohm source into 188 ohm across rfp and rfn.
LB1 in b1 6.44n
RB1 b1 rfp 3.24
CB2 in b2 0.683p
RB2 b2 rfn 3.24
CB3 0 b3 0.683p
RB3 b3 rfp 3.5
LB4 0 b4 6.44n
RB4 b4 rfn 3.24

* SHUNT
* Cancels the capacitive part of the rectifier input at 6 dBm.
LSH rfp s1 8.49n
RSH s1 rfn 4.27

* COUPLED INDUCTORS
* 3.4 nH each with k = 0.5, so the differential current sees 5.1 nH.
LR1 rfp r1 3.4n
RR1 r1 lxp 1.71
LR2 lxn r2 3.4n
RR2 r2 rfn 1.71
KR LR1 LR2 0.5

.ends frontend
