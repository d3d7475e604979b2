offset: comparator offset through the sense block at 0.3 V common mode

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/sense.spice
.include ../circuits/comparator.spice

* Steps of vout after sample for the first and the second decision (V).
.param dvo1=0 dvo2=0

* SUPPLIES
vsense vddc_sense 0 {vdd}
vcomp vddc_comp 0 {vdd}

* REFERENCE
* The string tap behind its own 10 kOhm.
vcm ref_source 0 {vcm}
rref ref_source vref 10k

* RECTIFIER OUTPUT
* vdh sits at 0.35 V, the upper end of the 6 dBm range.
vvout vout_source 0 pwl(0 0.7 25n 0.7 26n {0.7+dvo1} 78n {0.7+dvo1} 79n {0.7+dvo2})
rvout vout_source vout 250
cvout vout 0 20p

* CONTROL
* Output cells stand as 0.3 ns edges behind 1 kOhm. The trial is compressed
* against the 100 ns cycle: sample ends at 20 ns, strobe is high from 45 to
* 75 ns with swap low and from 100 to 130 ns with swap high.
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 20n {vdd} 20.3n 0)
vswap swap_source 0 pwl(0 0 75n 0 75.3n {vdd})
vstrobe strobe_source 0 pwl(0 0 45n 0 45.3n {vdd} 75n {vdd} 75.3n 0 100n 0 100.3n {vdd} 130n {vdd} 130.3n 0)
ren en_source en 1k
rsample sample_source sample 1k
rswap swap_source swap 1k
rstrobe strobe_source strobe 1k

* DEVICES UNDER TEST
xsense vout en sample swap vref vdh inp inm vddc_sense 0 sense
xcomp inp inm strobe vddc_comp 0 cmp comparator
ccmp cmp 0 5f

.ic v(cmp)=0

.control
set num_threads=1
save vdh vout cmp strobe vddc_comp

* BISECTION
* Both decisions are searched in the same runs. A high cmp says held above
* matched: for the first decision the step was above the trip point, for the
* second (inputs exchanged) below it.
let low1 = -24m
let high1 = 24m
let low2 = -24m
let high2 = 24m
let step = 0
while step < 11
  let middle1 = (low1 + high1)/2
  let middle2 = (low2 + high2)/2
  alterparam dvo1 = $&middle1
  alterparam dvo2 = $&middle2
  reset
  tran 0.05n 131n
  meas tran supply find v(vddc_comp) at=1n
  meas tran first find v(cmp) at=74n
  meas tran second find v(cmp) at=129n
  meas tran vdh_start find v(vdh) at=19n
  meas tran vout_start find v(vout) at=19n
  if first > supply/2
    let high1 = middle1
  else
    let low1 = middle1
  end
  if second > supply/2
    let low2 = middle2
  else
    let high2 = middle2
  end
  let ratio_now = vdh_start/vout_start
  set ratio = "$&ratio_now"
  destroy all
  let step = step + 1
end

* RESULTS
* Trip points are referred to the change of vdh through the divider ratio.
let ratio = $ratio
let vos_mv = 1e3*ratio*(low1 + high1)/2
let vos_swap_mv = 1e3*ratio*(low2 + high2)/2
let vos_common_mv = (vos_mv + vos_swap_mv)/2
echo "vos_mv = $&vos_mv"
echo "vos_swap_mv = $&vos_swap_mv"
echo "vos_common_mv = $&vos_common_mv"

* DECISION TIME
* One more run with 1 mV on vdh beyond the first trip point, cmp starting low.
let overdrive = (low1 + high1)/2 + 1m/ratio
alterparam dvo1 = $&overdrive
alterparam dvo2 = $&overdrive
reset
tran 0.05n 80n
meas tran supply find v(vddc_comp) at=1n
let half = supply/2
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran cmp_rise when v(cmp)=$&half rise=1
let decide_ns = 1e9*(cmp_rise - strobe_rise)
echo "decide_ns = $&decide_ns"
.endc

.end
