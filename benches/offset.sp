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
* vdh sits at 0.35 V, the upper end of the 6 dBm range. The second step lands
* with swap, so both decisions are searched in the same runs.
vvout vout_source 0 pwl(0 0.7 110n 0.7 111n {0.7+dvo1} 300n {0.7+dvo1} 301n {0.7+dvo2})
rvout vout_source vout 250
cvout vout 0 20p

* CONTROL
* Output cells stand as 0.3 ns edges behind 1 kOhm. Clock edges fall every
* 100 ns. Sample fills the first cycle, and the two waiting cycles of a trial
* are left out. Each strobe cycle precharges for 50 ns and strobes for 50 ns,
* and swap changes at the edge that ends the first one.
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
vswap swap_source 0 pwl(0 0 300n 0 300.3n {vdd})
vstrobe strobe_source 0 pwl(0 0 250n 0 250.3n {vdd} 300n {vdd} 300.3n 0 350n 0 350.3n {vdd} 400n {vdd} 400.3n 0)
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
* A high cmp says held above matched. For the first decision the step was
* then above the trip point, for the second (inputs exchanged) below it.
* Nine halvings of 48 mV of vout leave a bin of 47 uV on vdh.
let low1 = -24m
let high1 = 24m
let low2 = -24m
let high2 = 24m
let step = 0
while step < 9
  let middle1 = (low1 + high1)/2
  let middle2 = (low2 + high2)/2
  alterparam dvo1 = $&middle1
  alterparam dvo2 = $&middle2
  reset
  tran 0.1n 400n
  meas tran supply find v(vddc_comp) at=1n
  meas tran first find v(cmp) at=299n
  meas tran second find v(cmp) at=399n
  meas tran vdh_start find v(vdh) at=99n
  meas tran vout_start find v(vout) at=99n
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
* One more run with 1 mV on vdh beyond each trip point, cmp starting low. It
* also gives the comparator's mean current over the two strobe cycles, the
* range of both held nodes and the largest forward bias of any junction.
let overdrive1 = (low1 + high1)/2 + 1m/ratio
let overdrive2 = (low2 + high2)/2 + 1m/ratio
alterparam dvo1 = $&overdrive1
alterparam dvo2 = $&overdrive2
reset
save vdh vout cmp strobe vddc_comp inp inm i(vcomp)
save vddc_sense vref xsense.bottom xsense.held xsense.matched xsense.enb xsense.swapb
save xcomp.strobeb xcomp.resetb xcomp.charge xcomp.tail xcomp.x1 xcomp.x2 xcomp.o1 xcomp.o2 xcomp.s1 xcomp.s2 xcomp.cmpb
tran 0.1n 400n
meas tran supply find v(vddc_comp) at=1n
let half = supply/2
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran cmp_rise when v(cmp)=$&half rise=1
let decide_ns = 1e9*(cmp_rise - strobe_rise)
echo "decide_ns = $&decide_ns"
meas tran comp_current avg i(vcomp) from=200n to=400n
let comp_iddc_ua = -1e6*comp_current
echo "comp_iddc_ua = $&comp_iddc_ua"
meas tran inp_low min v(inp) from=100n to=400n
meas tran inm_low min v(inm) from=100n to=400n
meas tran inp_high max v(inp) from=100n to=400n
meas tran inm_high max v(inm) from=100n to=400n
let held_low_v = min(inp_low, inm_low)
let held_high_v = max(inp_high, inm_high)
echo "held_low_v = $&held_low_v"
echo "held_high_v = $&held_high_v"

* JUNCTIONS
* NMOS diffusions sit in the substrate at vss, PMOS diffusions in the n-well
* at their block's vddc. Gates, poly resistors and MIM plates are left out.
meas tran sense_supply find v(vddc_sense) at=1n
let junction_fwd_v = -supply
foreach net inp inm vref cmp xsense.bottom xsense.held xsense.matched xsense.enb xsense.swapb xcomp.strobeb xcomp.resetb xcomp.o1 xcomp.o2 xcomp.x1 xcomp.x2 xcomp.cmpb
  meas tran depth min v($net)
  let junction_fwd_v = max(junction_fwd_v, -depth)
end
foreach net xsense.enb xsense.swapb
  meas tran height max v($net)
  let junction_fwd_v = max(junction_fwd_v, height - sense_supply)
end
foreach net cmp xcomp.strobeb xcomp.resetb xcomp.charge xcomp.tail xcomp.x1 xcomp.x2 xcomp.o1 xcomp.o2 xcomp.s1 xcomp.s2 xcomp.cmpb
  meas tran height max v($net)
  let junction_fwd_v = max(junction_fwd_v, height - supply)
end
echo "junction_fwd_v = $&junction_fwd_v"
.endc

.end
