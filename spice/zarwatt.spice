* zarwatt: the analog blocks and the start-up search zw_sar
.include zw_analog.spice

.subckt zarwatt VDDA VDDL VSS IBIAS IX IY VMID IOUT CLK RST_N DONE SATURATED vddl=1.8
* averaging held off until zw_logic drives it: avg low, Cint held, d and chop low
xanalog VDDA VDDL VSS IBIAS IX IY VMID IOUT trim0 trim1 trim2 trim3 trim4 trim5 cal half cmp_clk VSS VDDL VSS VSS comp zw_analog

* logic inputs, switching at half the rail like the input gates
aread [comp RST_N CLK] [comp_d rst_d clk_d] zw_sar_read
.model zw_sar_read adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=50p fall_delay=50p

* zw_sar, co-simulated by d_cosim (model zw_sar_logic from the deck, which knows where the build is).
* Both vectors list the most significant bit first: in = {comp, rst_n, clk},
* out = {saturated, done, cmp_clk, half, cal, trim[5:0]}.
asar [comp_d rst_d clk_d] [saturated_d done_d cmp_clk_d half_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] zw_sar_logic

* output stages: the bridge feeds the cell that the flow puts on each output port (clkdlybuf4s15_1),
* on VDDL, so its edges and drive reach the blocks
adrive [t0_d t1_d t2_d t3_d t4_d t5_d cal_d half_d cmp_clk_d done_d saturated_d]
+ [t0_a t1_a t2_a t3_a t4_a t5_a cal_a half_a cmp_clk_a done_a saturated_a] zw_sar_drive
.model zw_sar_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p
xb0 t0_a VSS VSS VDDL VDDL trim0 sky130_fd_sc_hd__clkdlybuf4s15_1
xb1 t1_a VSS VSS VDDL VDDL trim1 sky130_fd_sc_hd__clkdlybuf4s15_1
xb2 t2_a VSS VSS VDDL VDDL trim2 sky130_fd_sc_hd__clkdlybuf4s15_1
xb3 t3_a VSS VSS VDDL VDDL trim3 sky130_fd_sc_hd__clkdlybuf4s15_1
xb4 t4_a VSS VSS VDDL VDDL trim4 sky130_fd_sc_hd__clkdlybuf4s15_1
xb5 t5_a VSS VSS VDDL VDDL trim5 sky130_fd_sc_hd__clkdlybuf4s15_1
xbc cal_a VSS VSS VDDL VDDL cal sky130_fd_sc_hd__clkdlybuf4s15_1
xbh half_a VSS VSS VDDL VDDL half sky130_fd_sc_hd__clkdlybuf4s15_1
xbk cmp_clk_a VSS VSS VDDL VDDL cmp_clk sky130_fd_sc_hd__clkdlybuf4s15_1
xbd done_a VSS VSS VDDL VDDL DONE sky130_fd_sc_hd__clkdlybuf4s15_1
xbs saturated_a VSS VSS VDDL VDDL SATURATED sky130_fd_sc_hd__clkdlybuf4s15_1

* logic to the blocks: routing across the die
ctrim0 trim0 VSS 10f
ctrim1 trim1 VSS 10f
ctrim2 trim2 VSS 10f
ctrim3 trim3 VSS 10f
ctrim4 trim4 VSS 10f
ctrim5 trim5 VSS 10f
ccal cal VSS 10f
chalf half VSS 10f
ccmp cmp_clk VSS 10f
* comp into the logic's input gate and its wire
ccomp comp VSS 5f
.ends
