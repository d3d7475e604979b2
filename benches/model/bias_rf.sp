model block: PMOS gate bias and detector input power against RF amplitude and VOUT

.include @HEADER@
.include @NETLIST@

.param frequency=2.4e9
.param vdn_test=0.5
.param t_first=400n
.param t_point=80n

Xbias rfp rfn vout vdn vbn vbp vddc 0 biasgen

* RF AND VOUT STAIRCASE
* The amplitude and vout come from pwl sources written with the grid, and the
* two inputs are driven in antiphase through zero-volt probes for the power.
Vamplitude amplitude 0 pwl(@AMPLITUDE_PWL@)
Vvout vout 0 pwl(@VOUT_PWL@)
Brfp rfp_source 0 V=v(amplitude) * sin(2 * 3.14159265358979 * frequency * time)
Brfn rfn_source 0 V=-v(amplitude) * sin(2 * 3.14159265358979 * frequency * time)
Vprobe_p rfp_source rfp 0
Vprobe_n rfn_source rfn 0
Vdn vdn 0 {vdn_test}
Vddc vddc 0 {vdd}

.save v(vbp) v(rfp) v(rfn) i(Vprobe_p) i(Vprobe_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 20p
let power = v(rfp) * i(Vprobe_p) + v(rfn) * i(Vprobe_n)
let quadrature = i(Vprobe_p) * cos(2 * pi * 2.4e9 * time)
echo "amplitude_v vout_v vbp_v power_w input_c_f" > bias_rf.dat
@MEASURES@
.endc

.end
