comparator: decision time at 1 mV input and 0.3 V common mode

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/comparator.spice

* SUPPLY
vddc vddc 0 {vdd}

* INPUTS
* Each input is held on 2 pF, as in the sense block, and its switch opens
* 5 ns before the strobe. inp is 1 mV above inm.
vinp inp_source 0 0.3005
vinm inm_source 0 0.2995
vsample sample_source 0 pwl(0 {vdd} 15n {vdd} 15.3n 0)
rsample sample_source sample 1k
xsinp inp sample inp_source 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinm inm sample inm_source 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chinp inp 0 2p
chinm inm 0 2p

* STROBE
* A 0.3 ns edge behind 1 kOhm, after 20 ns of precharge
vstrobe strobe_source 0 pwl(0 0 20n 0 20.3n {vdd})
rstrobe strobe_source strobe 1k

* DEVICE UNDER TEST
xcomp inp inm strobe vddc 0 cmp comparator
ccmp cmp 0 5f

.ic v(cmp)=0

.control
save strobe cmp vddc
tran 0.02n 60n
meas tran supply find v(vddc) at=1n
let half = supply/2
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran cmp_rise when v(cmp)=$&half rise=1
let decide_ns = 1e9*(cmp_rise - strobe_rise)
echo "decide_ns = $&decide_ns"
.endc

.end
