kick: steps on the held nodes at each event of a trial, comparator in its sense block

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/sense.spice
.include ../circuits/comparator.spice

* Step of vout after release (V), strobe and swap on or off, and a second
* sample at the new code.
.param dvout=0 strobes=1 swaps=1 resample=0

* SUPPLIES
vsense vddc_sense 0 {vdd}
vcomp vddc_comp 0 {vdd}

* REFERENCE
vcm ref_source 0 0.3
rref ref_source vref 10k

* RECTIFIER OUTPUT
* The code step lands 50 ns after release, so the release step is read
* before it.
vvout vout_source 0 pwl(0 0.7 150n 0.7 151n {0.7+dvout})
rvout vout_source vout 250
cvout vout 0 20p

* CONTROL
* Sample ends at 100 ns, and the waiting cycles are left out. The direct
* strobe decides from 250 ns, swap changes at 300 ns with its fall, and the
* swapped strobe decides from 350 ns. A kept trial samples again from 300 to
* 400 ns, and the next comparison would strobe at 650 ns.
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 100n {vdd} 100.3n 0 300n 0 300.3n {resample*vdd} 400n {resample*vdd} 400.3n 0)
vswap swap_source 0 pwl(0 0 300n 0 300.3n {swaps*vdd})
vstrobe strobe_source 0 pwl(0 0 250n 0 250.3n {strobes*vdd} 300n {strobes*vdd} 300.3n 0 350n 0 350.3n {strobes*vdd} 400n {strobes*vdd} 400.3n 0)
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

* SAMPLE RELEASE ALONE
alterparam strobes = 0
alterparam swaps = 0
reset
save vdh vout vref xsense.held xsense.matched
tran 0.1n 200n
let diff = 1e3*(v(xsense.held) - v(xsense.matched))
let cm = 1e3*((v(xsense.held) + v(xsense.matched))/2 - v(vref))
foreach label diff cm
  meas tran level_99 find $label at=99n
  meas tran level_149 find $label at=149n
  let value = level_149 - level_99
  echo "release_{$label}_mv = $&value"
end

* Divider ratio
meas tran vdh_start find v(vdh) at=99n
meas tran vout_start find v(vout) at=99n
let ratio_now = vdh_start/vout_start
set ratio = "$&ratio_now"
destroy all
let ratio = $ratio

* SWAP ALONE
* Injection only, with held and matched equal
alterparam swaps = 1
reset
save vref xsense.held xsense.matched
tran 0.1n 400n
let diff = 1e3*(v(xsense.held) - v(xsense.matched))
let cm = 1e3*((v(xsense.held) + v(xsense.matched))/2 - v(vref))
foreach label diff cm
  meas tran level_299 find $label at=299n
  meas tran level_349 find $label at=349n
  let value = level_349 - level_299
  echo "swap_{$label}_mv = $&value"
  set swap_$label = "$&value"
end
destroy all

* CHARGE SHARED AT THE SWAP
* Held 7 mV above matched at the swap, less the step with both equal. The
* figure is scaled to exactly 7 mV, because the hold cap passes only part of
* the vdh step.
let step_now = 7m/ratio
alterparam dvout = $&step_now
reset
save vref xsense.held xsense.matched
tran 0.1n 400n
let diff = 1e3*(v(xsense.held) - v(xsense.matched))
let cm = 1e3*((v(xsense.held) + v(xsense.matched))/2 - v(vref))
meas tran apart find diff at=299n
meas tran level_349 find diff at=349n
let value = (level_349 - apart - $swap_diff)*7/apart
echo "share_diff_mv = $&value"
meas tran level_299 find cm at=299n
meas tran level_349 find cm at=349n
let value = (level_349 - level_299 - $swap_cm)*7/apart
echo "share_cm_mv = $&value"
destroy all

* STROBES
* An input of 1.5 mV on vdh sets the direction, up for held above matched
* at the direct strobe. The edge is read 2 ns into each strobe, with the
* tail up and x1 and x2 near their dip, before the latch resolves.
alterparam strobes = 1
let decision_step_mv = 0
foreach sign 1 -1
  if $sign > 0
    set direction = up
  else
    set direction = down
  end
  let step_now = $sign*1.5m/ratio
  alterparam dvout = $&step_now

  * Swap held low, so the direct strobe's fall stands alone
  alterparam swaps = 0
  reset
  save vref xsense.held xsense.matched
  tran 0.1n 350n
  let diff = 1e3*(v(xsense.held) - v(xsense.matched))
  let cm = 1e3*((v(xsense.held) + v(xsense.matched))/2 - v(vref))
  * diff last, so its levels are left for the step after the decision
  foreach label cm diff
    meas tran level_249 find $label at=249n
    meas tran level_275 find $label at=275n
    meas tran level_349 find $label at=349n
    let value = level_349 - level_275
    echo "direct_fall_{$label}_{$direction}_mv = $&value"
  end
  let decision_step_mv = max(decision_step_mv, abs(level_349 - level_249))
  destroy all

  * Whole trial, swap changing with the direct strobe's fall
  alterparam swaps = 1
  reset
  save vref xsense.held xsense.matched
  tran 0.1n 450n
  let diff = 1e3*(v(xsense.held) - v(xsense.matched))
  let cm = 1e3*((v(xsense.held) + v(xsense.matched))/2 - v(vref))
  * diff last, so its levels are left for the step after the decision
  foreach label cm diff
    meas tran level_249 find $label at=249n
    meas tran level_252 find $label at=252n
    meas tran level_275 find $label at=275n
    meas tran level_349 find $label at=349n
    meas tran level_352 find $label at=352n
    meas tran level_375 find $label at=375n
    meas tran level_449 find $label at=449n
    let value = level_252 - level_249
    echo "direct_edge_{$label}_{$direction}_mv = $&value"
    let value = level_275 - level_252
    echo "direct_decide_{$label}_{$direction}_mv = $&value"
    let value = level_349 - level_275
    echo "swap_fall_{$label}_{$direction}_mv = $&value"
    let value = level_352 - level_349
    echo "swapped_edge_{$label}_{$direction}_mv = $&value"
    let value = level_375 - level_352
    echo "swapped_decide_{$label}_{$direction}_mv = $&value"
    let value = level_449 - level_375
    echo "swapped_fall_{$label}_{$direction}_mv = $&value"
  end
  destroy all
end
echo "decision_step_mv = $&decision_step_mv"

* CARRY OF A KEPT STEP
* A 7 mV step on vdh, sampled for one cycle at the new code, against the
* same run with no step. Strobes and swap are off, so only the divider's
* settling is left at the next comparison.
alterparam strobes = 0
alterparam swaps = 0
alterparam resample = 1
let carry_mv = 0
foreach input 0 7m
  let step_now = $input/ratio
  alterparam dvout = $&step_now
  reset
  save xsense.held xsense.matched
  tran 0.1n 650n
  let diff = 1e3*(v(xsense.held) - v(xsense.matched))
  meas tran level_649 find diff at=649n
  let carry_mv = level_649 - carry_mv
  destroy all
end
echo "carry_mv = $&carry_mv"
.endc

.end
