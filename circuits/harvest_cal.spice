.subckt harvest_cal clk rst_n start cmp force code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ en sample swap strobe busy done vddc vss

* INPUT BRIDGES
* The cosim input vector is listed from its top bit down: din = {code_in, force, cmp, start, rst_n, clk}.
Ainputs [code2 code1 code0 force cmp start rst_n clk]
+ [d_code2 d_code1 d_code0 d_force d_cmp d_start d_rst_n d_clk] harvest_cal_input
.model harvest_cal_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
* The output vector is complemented, from its top bit down: done, busy, strobe, swap, sample, en, sel7 .. sel0.
Alogic [d_code2 d_code1 d_code0 d_force d_cmp d_start d_rst_n d_clk]
+ [d_done_b d_busy_b d_strobe_b d_swap_b d_sample_b d_en_b
+ d_sel7_b d_sel6_b d_sel5_b d_sel4_b d_sel3_b d_sel2_b d_sel1_b d_sel0_b] harvest_cal_logic

* OUTPUT BRIDGES
Aoutputs [d_done_b d_busy_b d_strobe_b d_swap_b d_sample_b d_en_b
+ d_sel7_b d_sel6_b d_sel5_b d_sel4_b d_sel3_b d_sel2_b d_sel1_b d_sel0_b]
+ [done_b busy_b strobe_b swap_b sample_b en_b sel7_b sel6_b sel5_b sel4_b sel3_b sel2_b sel1_b sel0_b]
+ harvest_cal_output
.model harvest_cal_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n

* OUTPUT CELLS
* One minimum kit inverter per output, standing for the synthesised logic's output cells.
Xdone done_b vss vss vddc vddc done sky130_fd_sc_hd__inv_1
Xbusy busy_b vss vss vddc vddc busy sky130_fd_sc_hd__inv_1
Xstrobe strobe_b vss vss vddc vddc strobe sky130_fd_sc_hd__inv_1
Xswap swap_b vss vss vddc vddc swap sky130_fd_sc_hd__inv_1
Xsample sample_b vss vss vddc vddc sample sky130_fd_sc_hd__inv_1
Xen en_b vss vss vddc vddc en sky130_fd_sc_hd__inv_1
Xsel7 sel7_b vss vss vddc vddc sel7 sky130_fd_sc_hd__inv_1
Xsel6 sel6_b vss vss vddc vddc sel6 sky130_fd_sc_hd__inv_1
Xsel5 sel5_b vss vss vddc vddc sel5 sky130_fd_sc_hd__inv_1
Xsel4 sel4_b vss vss vddc vddc sel4 sky130_fd_sc_hd__inv_1
Xsel3 sel3_b vss vss vddc vddc sel3 sky130_fd_sc_hd__inv_1
Xsel2 sel2_b vss vss vddc vddc sel2 sky130_fd_sc_hd__inv_1
Xsel1 sel1_b vss vss vddc vddc sel1 sky130_fd_sc_hd__inv_1
Xsel0 sel0_b vss vss vddc vddc sel0 sky130_fd_sc_hd__inv_1
.ends
