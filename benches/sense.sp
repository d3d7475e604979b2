sense: settling of the held node after a 14 mV step of vout

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/sense.spice

* SUPPLY AND RECTIFIER OUTPUT
* vout steps by 14 mV between the two samples, which moves vdh by 7 mV.
vddc vddc 0 {vdd}
vvout vout_source 0 pwl(0 0.7 400n 0.7 401n 0.714)
rvout vout_source vout 250
cvout vout 0 20p

* REFERENCE
vref ref_source 0 0.3
rref ref_source vref 10k

* CONTROL
* Output cells as 0.3 ns edges behind 1 kOhm. Sample starts high, so the
* first sample is settled from the operating point, and the second lasts
* 100 ns.
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 200n {vdd} 200.3n 0 500n 0 500.3n {vdd} 600n {vdd} 600.3n 0)
vswap swap_source 0 0
ren en_source en 1k
rsample sample_source sample 1k
rswap swap_source swap 1k

* DEVICE UNDER TEST
xsense vout en sample swap vref vdh inp inm vddc 0 sense

* COMPARATOR INPUTS
cinp inp 0 0.67p
cinm inm 0 0.67p

.control
save xsense.held xsense.matched
tran 0.1n 750n

* ERROR
* held-matched is read 150 ns after each sample falls, when the comparator
* strobes. The first sample sets the offset of charge injection, and what the
* second adds to it is the part of the step that the 100 ns sample missed.
meas tran held_settled find v(xsense.held) at=350n
meas tran matched_settled find v(xsense.matched) at=350n
meas tran held_short find v(xsense.held) at=750n
meas tran matched_short find v(xsense.matched) at=750n
let settle_mv = 1000*abs(held_short - matched_short - held_settled + matched_settled)
echo "settle_mv = $&settle_mv"
.endc

.end
