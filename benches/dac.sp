dac: smallest settled step of vdn over the eight codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/dac.spice

* SUPPLY
vddc vddc 0 {vdd}

* SELECT LINES
* One-hot, code k from k*400 ns, 1 ns edges behind 1 kOhm into 10 fF.
vs0 s0 0 pulse({vdd} 0 400n 1n 1n 10u 20u)
vs1 s1 0 pulse(0 {vdd} 400n 1n 1n 399n 20u)
vs2 s2 0 pulse(0 {vdd} 800n 1n 1n 399n 20u)
vs3 s3 0 pulse(0 {vdd} 1200n 1n 1n 399n 20u)
vs4 s4 0 pulse(0 {vdd} 1600n 1n 1n 399n 20u)
vs5 s5 0 pulse(0 {vdd} 2000n 1n 1n 399n 20u)
vs6 s6 0 pulse(0 {vdd} 2400n 1n 1n 399n 20u)
vs7 s7 0 pulse(0 {vdd} 2800n 1n 1n 10u 20u)
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 s3 sel3 1k
rs4 s4 sel4 1k
rs5 s5 sel5 1k
rs6 s6 sel6 1k
rs7 s7 sel7 1k
cs0 sel0 0 10f
cs1 sel1 0 10f
cs2 sel2 0 10f
cs3 sel3 0 10f
cs4 sel4 0 10f
cs5 sel5 0 10f
cs6 sel6 0 10f
cs7 sel7 0 10f

* DEVICE UNDER TEST
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdn vref vddc 0 dac

* LOAD
* The bias generator's input, 200 kOhm and its 1 pF speed-up cap into vbn,
* which sits near 0.6 V behind 40 kOhm
rln vdn vbn 200k
cln vdn vbn 1p
rbn vbn bias 40k
vbias bias 0 0.6

.control
save vdn
tran 1n 3200n

* STEPS
* Each code is read 2 ns before the next one starts. vdn rises with the
* code, so a step against that sense counts as negative.
linearize vdn
let step_min = 10
let code = 0
while code < 7
  let now = code*400 + 398
  let next = now + 400
  let step_vdn = vdn[next] - vdn[now]
  if step_vdn < step_min
    let step_min = step_vdn
  end
  let code = code + 1
end
let min_step_mv = step_min*1000
echo "min_step_mv = $&min_step_mv"
.endc

.end
