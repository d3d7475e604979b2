biasgen: NMOS gate bias step for one DAC code

* SUPPLY AND OUTPUT
vddc vddc 0 {vdd}
vhold hold 0 0.8
rhold hold vout 250
cout vout 0 20p

* RF INPUTS
* 2.4 GHz in antiphase, 0.5 V peak each behind 50 ohm, envelope rising over 20 ns
brfp emfp 0 v=0.5*min(time/20n,1)*sin(2*3.14159265358979*2.4e9*time)
brfn emfn 0 v=-0.5*min(time/20n,1)*sin(2*3.14159265358979*2.4e9*time)
rrfp emfp rfp 50
rrfn emfn rfn 50

* DAC TAP
* Six twelfths of vdd, one code up at 400 ns
vtap tap 0 pulse({vdd*6/12} {vdd*7/12} 400n 1n 1n 1 2)
rtap tap vdn 5k

* DEVICE UNDER TEST
xbias rfp rfn vout vdn vbn vbp vddc 0 biasgen

* GATE LOADS
cbn vbn 0 1.6p
cbp vbp 0 1.6p

.tran 5p 700n 0 20p
.save v(vbn)

* STEP
* Means over 24 whole RF cycles, before the step and 300 ns after it
.meas tran vbn_before avg v(vbn) from=390n to=400n
.meas tran vbn_after avg v(vbn) from=690n to=700n
.meas tran vbn_step_mv param='1000*(vbn_after-vbn_before)'

.end
