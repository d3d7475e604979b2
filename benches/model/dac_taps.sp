model block: DAC level at each code, loaded by the bias generator

.include @HEADER@
.include @NETLIST@

.param vout_test=0.8

Xbias rfp rfn vout vdn vbn vbp vddc 0 biasgen
Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdn vref vddc 0 dac

* PORTS
Vrfp rfp 0 0
Vrfn rfn 0 0
Vout vout 0 {vout_test}
Vddc vddc 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0

.control
set num_threads=1
let vddc = @VDD@
echo "code vdn_v" > dac_taps.dat
foreach code 0 1 2 3 4 5 6 7
  alter Vsel$code dc = $&vddc
  op
  let level = v(vdn)
  echo "$code $&level" >> dac_taps.dat
  alter Vsel$code dc = 0
  destroy
end
.endc

.end
