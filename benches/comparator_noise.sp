comparator_noise: input-referred noise estimate of the comparator in its integration phase

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/comparator.spice

.param vcm=0.3

* Hold levels (V) for the tail and the integrating nodes, the resistance
* (ohm) in series with each hold, and the strobe level before its edge. The
* holds are open for the transient.
.param tail_hold=1 x_hold=0 rhold=1e12 idle=0

* SUPPLY
vcomp vddc_comp 0 {vdd}

* INPUTS
* inp carries the small-signal reference, and both inputs see 100 ohm.
vin inp_source 0 dc {vcm} ac 1
vref inm_source 0 dc {vcm}
rinp inp_source inp 100
rinm inm_source inm 100

* STROBE
vstrobe strobe_source 0 pwl(0 {idle} 20n {idle} 20.3n {vdd})
rstrobe strobe_source strobe 1k

* DEVICE UNDER TEST
xcomp inp inm strobe vddc_comp 0 cmp comparator
ccmp cmp 0 5f

* OPERATING POINT HOLDS
* The reservoir and the integrating nodes have no dc level while strobe is
* asserted. For the noise run the tail is held at its mid-integration level,
* and x1, x2, o1 and o2 are held through 10 H, which sets their dc level and
* leaves them open above 1 MHz. An inductor makes no noise, so the holds add
* nothing of note to the estimate.
vtail tail_source 0 {tail_hold}
rtail tail_source xcomp.charge {rhold}
vx x_source 0 {x_hold}
rx1 x_source x1_hold {rhold}
rx2 x_source x2_hold {rhold}
lx1 x1_hold xcomp.x1 10
lx2 x2_hold xcomp.x2 10
ro1 0 o1_hold {rhold}
ro2 0 o2_hold {rhold}
lo1 o1_hold xcomp.o1 10
lo2 o2_hold xcomp.o2 10

.control
set num_threads=1

* INTEGRATION PHASE
* Regeneration starts when o1 reaches 0.1 V, and the bias point is taken
* halfway between the strobe edge and that moment.
save v(strobe) v(xcomp.o1) v(xcomp.x1) v(xcomp.charge) v(vddc_comp)
tran 0.02n 60n
meas tran supply find v(vddc_comp) at=1n
let half = supply/2
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran regen_start when v(xcomp.o1)=0.1 rise=1
let middle = (strobe_rise + regen_start)/2
meas tran tail_level find v(xcomp.charge) at=$&middle
meas tran x_level find v(xcomp.x1) at=$&middle
let integrate_ns = 1e9*(regen_start - strobe_rise)
echo "integrate_ns = $&integrate_ns"

* NOISE
* An integration over T has a noise bandwidth of 1/(2T). Flicker noise below
* 1 MHz is left to the offset rows, because the swapped decision of each
* trial follows 100 ns later.
let bandwidth = 1/(2*(regen_start - strobe_rise))
let bandwidth_mhz = 1e-6*bandwidth
echo "noise_bandwidth_mhz = $&bandwidth_mhz"
set fstop = "$&bandwidth"
alterparam tail_hold = $&tail_level
alterparam x_hold = $&x_level
alterparam rhold = 1
alterparam idle = $&supply
reset
op
noise v(xcomp.x2, xcomp.x1) vin dec 20 1e6 $fstop
setplot noise2
let noise_estimate_uv = 1e6*inoise_total
echo "noise_estimate_uv = $&noise_estimate_uv"
.endc

.end
