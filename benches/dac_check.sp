dac_check: tap voltages per code and output settling

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/dac.spice

* SUPPLY
vddc vddc 0 {vdd}

* SELECT LINES
* Each line is a pulse source behind 1 kOhm, for the output cell that drives it.
* Code k is high from k*100 ns to (k+1)*100 ns.
vs0 s0 0 pwl(0 {vdd} 99.9n {vdd} 100n 0)
vs1 s1 0 pwl(0 0 99.9n 0 100n {vdd} 199.9n {vdd} 200n 0)
vs2 s2 0 pwl(0 0 199.9n 0 200n {vdd} 299.9n {vdd} 300n 0)
vs3 s3 0 pwl(0 0 299.9n 0 300n {vdd} 399.9n {vdd} 400n 0)
vs4 s4 0 pwl(0 0 399.9n 0 400n {vdd} 499.9n {vdd} 500n 0)
vs5 s5 0 pwl(0 0 499.9n 0 500n {vdd} 599.9n {vdd} 600n 0)
vs6 s6 0 pwl(0 0 599.9n 0 600n {vdd} 699.9n {vdd} 700n 0)
vs7 s7 0 pwl(0 0 699.9n 0 700n {vdd} 800n {vdd})
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 s3 sel3 1k
rs4 s4 sel4 1k
rs5 s5 sel5 1k
rs6 s6 sel6 1k
rs7 s7 sel7 1k

* DEVICE UNDER TEST
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdp vdn vref vddc 0 dac

* LOADS
clp vdp 0 1p
rlp vdp 0 100k
cln vdn 0 1p
rln vdn 0 100k

.control
set num_threads=1
save vdp vdn vref vddc
tran 0.2n 800n

* CODE VALUES
let code = 0
while code < 8
  let tsample = code*100n + 98n
  meas tran vdn_now find v(vdn) at=$&tsample
  meas tran vdp_now find v(vdp) at=$&tsample
  echo "vdp_code$&code = $&vdp_now"
  echo "vdn_code$&code = $&vdn_now"
  let code = code + 1
end
meas tran vref_v find v(vref) at=98n
echo "vref_v = $&vref_v"

* SETTLING
* Time from the 3 to 4 code step until each output is within 1 mV of its
* value 95 ns later (vdn rises by one step, vdp falls by one).
meas tran vdn_final find v(vdn) at=495n
meas tran vdp_final find v(vdp) at=495n
let vdn_target = vdn_final - 1m
let vdp_target = vdp_final + 1m
meas tran vdn_cross when v(vdn)=$&vdn_target rise=1 from=400n
meas tran vdp_cross when v(vdp)=$&vdp_target fall=1 from=400n
let settle_vdn_ns = (vdn_cross - 400n)*1e9
let settle_vdp_ns = (vdp_cross - 400n)*1e9
echo "settle_vdn_ns = $&settle_vdn_ns"
echo "settle_vdp_ns = $&settle_vdp_ns"
.endc

.end
