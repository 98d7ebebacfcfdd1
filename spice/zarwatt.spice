* zarwatt: the analog blocks and the logic zw_logic (start-up search and averager)
.include zw_analog.spice

.subckt zarwatt VDDA VDDL VSS IBIAS IX IY VMID IOUT CLK RST_N MODE WIN1 WIN0 DONE SATURATED VALID OVER
+ AVG15 AVG14 AVG13 AVG12 AVG11 AVG10 AVG9 AVG8 AVG7 AVG6 AVG5 AVG4 AVG3 AVG2 AVG1 AVG0 vddl=1.8
xanalog VDDA VDDL VSS IBIAS IX IY VMID IOUT trim0 trim1 trim2 trim3 trim4 trim5 cal half cmp_clk avg hold d chop comp
+ zw_analog

* logic inputs, switching at half the rail like the input gates
aread [WIN1 WIN0 MODE comp RST_N CLK] [win1_d win0_d mode_d comp_d rst_d clk_d] zw_logic_read
.model zw_logic_read adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=50p fall_delay=50p

* zw_logic, co-simulated by d_cosim (model zw_logic_cosim from the deck, which knows where the build is).
* The wrapper's ports follow in their declared order, each from its most significant bit:
* in = {win[1:0], mode, comp, rst_n, clk}, search = {saturated, done, cmp_clk, half, cal, trim[5:0]},
* averager = {over, valid, average[15:0], chop, d, hold, avg}.
alogic [win1_d win0_d mode_d comp_d rst_d clk_d]
+ [saturated_d done_d cmp_clk_d half_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d
+ over_d valid_d a15_d a14_d a13_d a12_d a11_d a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ chop_d d_d hold_d avg_d] zw_logic_cosim

* output stages: the bridge feeds the cell that the flow puts on each output port (clkdlybuf4s15_1),
* on VDDL, so its edges and drive reach the blocks and the pins
adrive [t0_d t1_d t2_d t3_d t4_d t5_d cal_d half_d cmp_clk_d done_d saturated_d avg_d hold_d d_d chop_d
+ valid_d over_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d]
+ [t0_a t1_a t2_a t3_a t4_a t5_a cal_a half_a cmp_clk_a done_a saturated_a avg_a hold_a d_a chop_a
+ valid_a over_a a1_a a2_a a3_a a4_a a5_a a6_a a7_a a8_a a9_a a10_a a11_a a12_a a13_a a14_a a15_a] zw_logic_drive
.model zw_logic_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p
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
xbavg avg_a VSS VSS VDDL VDDL avg sky130_fd_sc_hd__clkdlybuf4s15_1
xbhold hold_a VSS VSS VDDL VDDL hold sky130_fd_sc_hd__clkdlybuf4s15_1
xbdref d_a VSS VSS VDDL VDDL d sky130_fd_sc_hd__clkdlybuf4s15_1
xbchop chop_a VSS VSS VDDL VDDL chop sky130_fd_sc_hd__clkdlybuf4s15_1
xbvalid valid_a VSS VSS VDDL VDDL VALID sky130_fd_sc_hd__clkdlybuf4s15_1
xbover over_a VSS VSS VDDL VDDL OVER sky130_fd_sc_hd__clkdlybuf4s15_1
xba1 a1_a VSS VSS VDDL VDDL AVG1 sky130_fd_sc_hd__clkdlybuf4s15_1
xba2 a2_a VSS VSS VDDL VDDL AVG2 sky130_fd_sc_hd__clkdlybuf4s15_1
xba3 a3_a VSS VSS VDDL VDDL AVG3 sky130_fd_sc_hd__clkdlybuf4s15_1
xba4 a4_a VSS VSS VDDL VDDL AVG4 sky130_fd_sc_hd__clkdlybuf4s15_1
xba5 a5_a VSS VSS VDDL VDDL AVG5 sky130_fd_sc_hd__clkdlybuf4s15_1
xba6 a6_a VSS VSS VDDL VDDL AVG6 sky130_fd_sc_hd__clkdlybuf4s15_1
xba7 a7_a VSS VSS VDDL VDDL AVG7 sky130_fd_sc_hd__clkdlybuf4s15_1
xba8 a8_a VSS VSS VDDL VDDL AVG8 sky130_fd_sc_hd__clkdlybuf4s15_1
xba9 a9_a VSS VSS VDDL VDDL AVG9 sky130_fd_sc_hd__clkdlybuf4s15_1
xba10 a10_a VSS VSS VDDL VDDL AVG10 sky130_fd_sc_hd__clkdlybuf4s15_1
xba11 a11_a VSS VSS VDDL VDDL AVG11 sky130_fd_sc_hd__clkdlybuf4s15_1
xba12 a12_a VSS VSS VDDL VDDL AVG12 sky130_fd_sc_hd__clkdlybuf4s15_1
xba13 a13_a VSS VSS VDDL VDDL AVG13 sky130_fd_sc_hd__clkdlybuf4s15_1
xba14 a14_a VSS VSS VDDL VDDL AVG14 sky130_fd_sc_hd__clkdlybuf4s15_1
xba15 a15_a VSS VSS VDDL VDDL AVG15 sky130_fd_sc_hd__clkdlybuf4s15_1
* average[0] is always 0, and the flow ties its port low by conb_1
xtie VSS VSS VDDL VDDL tie_high AVG0 sky130_fd_sc_hd__conb_1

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
cavg avg VSS 10f
chold hold VSS 10f
cd d VSS 10f
cchop chop VSS 10f
* comp into the logic's input gate and its wire
ccomp comp VSS 5f
.ends
