model block: drain node, tuning and gate coupling of the bridge

.include @HEADER@
.include @NETLIST@

.param frequency=2.4e9
.param vout_test=0.8
.param gate_bias_n=0.5
.param gate_source_p=0.7

Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge

* PORTS
Vrfp rfp 0 dc 0 ac 0
Vrfn rfn 0 dc 0 ac 0
Vlxp lxp_source 0 dc 0 ac 0
Rlxp lxp_source lxp 1e9
Rlxn lxn 0 1g
Vout vout 0 {vout_test}
Vdp dp 0 dc 0 ac 0
Vdn dn 0 dc 0 ac 0
Vvbn vbn 0 0
Vvbp vbp 0 {vout_test}

.control
set num_threads=1
let omega = 2 * pi * 2.4e9

* DRAIN NODE
* Switches off and lxp open, at the bottom, middle and top of the drain swing.
alter Vlxp ac = 0
alter Rlxp = 1e9
alter Vdp ac = 1
foreach bias 0 0.4 0.8
  alter Vdp dc = $bias
  ac lin 1 2.4e9 2.4e9
  let cdrain = -imag(i(Vdp)) / omega
  let gdrain = -real(i(Vdp))
  echo "$bias $&cdrain $&gdrain" >> drain_cp.dat
  destroy
end

* TUNING CAPACITOR
* lxp driven, dp held at mid-swing.
alter Vdp ac = 0
alter Vdp dc = 0.4
alter Vlxp ac = 1
alter Rlxp = 1e-3
ac lin 1 2.4e9 2.4e9
let ctune = -imag(i(Vlxp)) / omega
echo "tuning_c_f = $&ctune" > drain_ctune.txt
destroy

* GATE PATHS
* rfn drives the gates of the first branch, and the drain pulls them back
* through the gate-drain capacitance. The gate capacitance swings with the
* channel, so both ratios are taken with the NMOS on, at mid-swing and with
* the PMOS on, and averaged with weights 1, 4 and 1 as for the drain.
alter Vlxp ac = 0
alter Rlxp = 1e9
alter Vdp ac = 0
alter Vrfn ac = 1
let gate_n_re = 0
let gate_n_im = 0
let gate_p_re = 0
let gate_p_im = 0
let gate_g = 0
let gate_c = 0
let drain_n_re = 0
let drain_n_im = 0
let drain_p_re = 0
let drain_p_im = 0
foreach point 0 1 2
  if $point = 0
    alter Vvbn dc = 1.0
    alter Vvbp dc = 0.45
    alter Vdp dc = 0
    let weight = 1 / 6
  end
  if $point = 1
    alter Vvbn dc = 0.6
    alter Vvbp dc = 0.12
    alter Vdp dc = 0.4
    let weight = 4 / 6
  end
  if $point = 2
    alter Vvbn dc = 0.25
    alter Vvbp dc = -0.2
    alter Vdp dc = 0.8
    let weight = 1 / 6
  end
  ac lin 1 2.4e9 2.4e9
  let gate_n_re = gate_n_re + weight * real(v(gn1))
  let gate_n_im = gate_n_im + weight * imag(v(gn1))
  let gate_p_re = gate_p_re + weight * real(v(gp1))
  let gate_p_im = gate_p_im + weight * imag(v(gp1))
  let gate_g = gate_g - weight * real(i(Vrfn))
  let gate_c = gate_c - weight * imag(i(Vrfn)) / omega
  destroy
  alter Vrfn ac = 0
  alter Vdp ac = 1
  ac lin 1 2.4e9 2.4e9
  let drain_n_re = drain_n_re + weight * real(v(gn1))
  let drain_n_im = drain_n_im + weight * imag(v(gn1))
  let drain_p_re = drain_p_re + weight * real(v(gp1))
  let drain_p_im = drain_p_im + weight * imag(v(gp1))
  destroy
  alter Vdp ac = 0
  alter Vrfn ac = 1
end
echo "gate_n_re = $&gate_n_re" > drain_gate.txt
echo "gate_n_im = $&gate_n_im" >> drain_gate.txt
echo "gate_p_re = $&gate_p_re" >> drain_gate.txt
echo "gate_p_im = $&gate_p_im" >> drain_gate.txt
echo "gate_g = $&gate_g" >> drain_gate.txt
echo "gate_c = $&gate_c" >> drain_gate.txt
echo "drain_n_re = $&drain_n_re" >> drain_gate.txt
echo "drain_n_im = $&drain_n_im" >> drain_gate.txt
echo "drain_p_re = $&drain_p_re" >> drain_gate.txt
echo "drain_p_im = $&drain_p_im" >> drain_gate.txt
.endc

.end
