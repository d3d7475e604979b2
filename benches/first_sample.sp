first_sample: held-minus-matched at the first strobe of a search after idle, against a settled start

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/sense.spice
.include ../circuits/comparator.spice

* Start of the search (s), en low before it when idle is 1, and the held
* node's distance from vref at time zero when idle (V).
.param start=10u idle=1 preset=-0.3

* SUPPLIES
vsense vddc_sense 0 {vdd}
vcomp vddc_comp 0 {vdd}

* REFERENCE
vcm ref_source 0 0.3
rref ref_source vref 10k

* RECTIFIER OUTPUT
vvout vout_source 0 0.7
rvout vout_source vout 250
cvout vout 0 20p

* CONTROL
* Sample is high for 300 ns from the edge where en rises, the trial waits
* two cycles, and the first strobe decides from 550 ns after that edge.
* With idle at 0, en and sample are high from time zero, so the node starts
* from a sample that has long settled. Both runs are read 1 ns before the
* strobe.
ven en_source 0 pwl(0 {(1-idle)*vdd} {start} {(1-idle)*vdd} {start+0.3n} {vdd})
vsample sample_source 0 pwl(0 {(1-idle)*vdd} {start} {(1-idle)*vdd} {start+0.3n} {vdd} {start+300n} {vdd} {start+300.3n} 0)
vswap swap_source 0 0
vstrobe strobe_source 0 pwl(0 0 {start+550n} 0 {start+550.3n} {vdd} {start+600n} {vdd} {start+600.3n} 0)
ren en_source en 1k
rsample sample_source sample 1k
rswap swap_source swap 1k
rstrobe strobe_source strobe 1k

* DEVICES UNDER TEST
xsense vout en sample swap vref vdh inp inm vddc_sense 0 sense
xcomp inp inm strobe vddc_comp 0 cmp comparator
ccmp cmp 0 5f

* vref is preset as well, or the idle keeper would pull it toward held at
* time zero.
.ic v(cmp)=0 v(vref)=0.3 v(xsense.held)={0.3+idle*preset}

.control
set num_threads=1

* AFTER IDLE
save xsense.held xsense.matched
tran 0.1n 10.6u
let diff = 1e3*(v(xsense.held) - v(xsense.matched))
meas tran idle_level find diff at=10.549u
set idle_level = "$&idle_level"
destroy all

* SETTLED START
alterparam idle = 0
alterparam start = 100n
reset
save xsense.held xsense.matched
tran 0.1n 700n
let diff = 1e3*(v(xsense.held) - v(xsense.matched))
meas tran settled_level find diff at=649n
let first_sample_error_mv = $idle_level - settled_level
echo "first_sample_error_mv = $&first_sample_error_mv"
.endc

.end
