.subckt sar_sequencer CLK RST_N CAL_EN ALPHA_IN_10 ALPHA_IN_9 ALPHA_IN_8 ALPHA_IN_7 ALPHA_IN_6 ALPHA_IN_5 ALPHA_IN_4
+ ALPHA_IN_3 ALPHA_IN_2 ALPHA_IN_1 ALPHA_IN_0 OFFSET_IN_5 OFFSET_IN_4 OFFSET_IN_3 OFFSET_IN_2 OFFSET_IN_1 OFFSET_IN_0
+ DEC SAMPLE TOPRST CLKC UP_M_4 UP_M_3 UP_M_2 UP_M_1
+ UP_M_0 DN_M_4 DN_M_3 DN_M_2 DN_M_1 DN_M_0 UP_L_4 UP_L_3 UP_L_2 UP_L_1 UP_L_0 DN_L_4 DN_L_3
+ DN_L_2 DN_L_1 DN_L_0 UP_T DN_T DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0
+ DOUT_VALID CAL_DONE ALPHA_OUT_10 ALPHA_OUT_9 ALPHA_OUT_8 ALPHA_OUT_7 ALPHA_OUT_6 ALPHA_OUT_5
+ ALPHA_OUT_4 ALPHA_OUT_3 ALPHA_OUT_2 ALPHA_OUT_1 ALPHA_OUT_0 OFFSET_OUT_5 OFFSET_OUT_4 OFFSET_OUT_3 OFFSET_OUT_2 OFFSET_OUT_1 OFFSET_OUT_0 VDD VSS

* INPUT BRIDGES
Abridge_in [CLK RST_N CAL_EN ALPHA_IN_10 ALPHA_IN_9 ALPHA_IN_8 ALPHA_IN_7 ALPHA_IN_6 ALPHA_IN_5 ALPHA_IN_4
+ ALPHA_IN_3 ALPHA_IN_2 ALPHA_IN_1 ALPHA_IN_0 OFFSET_IN_5 OFFSET_IN_4 OFFSET_IN_3 OFFSET_IN_2 OFFSET_IN_1 OFFSET_IN_0 DEC]
+ [d_CLK d_RST_N d_CAL_EN d_ALPHA_IN_10 d_ALPHA_IN_9 d_ALPHA_IN_8 d_ALPHA_IN_7 d_ALPHA_IN_6
+ d_ALPHA_IN_5 d_ALPHA_IN_4 d_ALPHA_IN_3 d_ALPHA_IN_2 d_ALPHA_IN_1 d_ALPHA_IN_0 d_OFFSET_IN_5 d_OFFSET_IN_4 d_OFFSET_IN_3 d_OFFSET_IN_2 d_OFFSET_IN_1 d_OFFSET_IN_0 d_DEC] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* RTL IN ICARUS
Asequencer [d_CLK d_RST_N d_CAL_EN d_ALPHA_IN_10 d_ALPHA_IN_9 d_ALPHA_IN_8 d_ALPHA_IN_7 d_ALPHA_IN_6
+ d_ALPHA_IN_5 d_ALPHA_IN_4 d_ALPHA_IN_3 d_ALPHA_IN_2 d_ALPHA_IN_1 d_ALPHA_IN_0 d_OFFSET_IN_5 d_OFFSET_IN_4 d_OFFSET_IN_3 d_OFFSET_IN_2 d_OFFSET_IN_1 d_OFFSET_IN_0 d_DEC]
+ [d_SAMPLE d_TOPRST d_CLKC d_UP_M_4 d_UP_M_3 d_UP_M_2 d_UP_M_1 d_UP_M_0 d_DN_M_4 d_DN_M_3 d_DN_M_2
+ d_DN_M_1 d_DN_M_0 d_UP_L_4 d_UP_L_3 d_UP_L_2 d_UP_L_1 d_UP_L_0 d_DN_L_4 d_DN_L_3 d_DN_L_2
+ d_DN_L_1 d_DN_L_0 d_UP_T d_DN_T
+ d_DOUT_9 d_DOUT_8 d_DOUT_7 d_DOUT_6 d_DOUT_5 d_DOUT_4 d_DOUT_3 d_DOUT_2 d_DOUT_1 d_DOUT_0
+ d_DOUT_VALID d_CAL_DONE d_ALPHA_OUT_10 d_ALPHA_OUT_9 d_ALPHA_OUT_8 d_ALPHA_OUT_7 d_ALPHA_OUT_6
+ d_ALPHA_OUT_5 d_ALPHA_OUT_4 d_ALPHA_OUT_3 d_ALPHA_OUT_2 d_ALPHA_OUT_1 d_ALPHA_OUT_0 d_OFFSET_OUT_5 d_OFFSET_OUT_4 d_OFFSET_OUT_3 d_OFFSET_OUT_2 d_OFFSET_OUT_1 d_OFFSET_OUT_0] sequencer_rtl
.model sequencer_rtl d_cosim delay=100p simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_sequencer_cosim.vvp"]

* OUTPUT BRIDGES
Abridge_out [d_SAMPLE d_TOPRST d_CLKC d_UP_M_4 d_UP_M_3 d_UP_M_2 d_UP_M_1 d_UP_M_0 d_DN_M_4 d_DN_M_3 d_DN_M_2
+ d_DN_M_1 d_DN_M_0 d_UP_L_4 d_UP_L_3 d_UP_L_2 d_UP_L_1 d_UP_L_0 d_DN_L_4 d_DN_L_3 d_DN_L_2
+ d_DN_L_1 d_DN_L_0 d_UP_T d_DN_T
+ d_DOUT_9 d_DOUT_8 d_DOUT_7 d_DOUT_6 d_DOUT_5 d_DOUT_4 d_DOUT_3 d_DOUT_2 d_DOUT_1 d_DOUT_0
+ d_DOUT_VALID d_CAL_DONE d_ALPHA_OUT_10 d_ALPHA_OUT_9 d_ALPHA_OUT_8 d_ALPHA_OUT_7 d_ALPHA_OUT_6
+ d_ALPHA_OUT_5 d_ALPHA_OUT_4 d_ALPHA_OUT_3 d_ALPHA_OUT_2 d_ALPHA_OUT_1 d_ALPHA_OUT_0 d_OFFSET_OUT_5 d_OFFSET_OUT_4 d_OFFSET_OUT_3 d_OFFSET_OUT_2 d_OFFSET_OUT_1 d_OFFSET_OUT_0]
+ [SAMPLE TOPRST CLKC UP_M_4 UP_M_3 UP_M_2 UP_M_1 UP_M_0 DN_M_4 DN_M_3 DN_M_2 DN_M_1 DN_M_0 UP_L_4
+ UP_L_3 UP_L_2 UP_L_1 UP_L_0 DN_L_4 DN_L_3 DN_L_2 DN_L_1 DN_L_0 UP_T DN_T
+ DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0 DOUT_VALID CAL_DONE
+ ALPHA_OUT_10 ALPHA_OUT_9 ALPHA_OUT_8 ALPHA_OUT_7 ALPHA_OUT_6 ALPHA_OUT_5 ALPHA_OUT_4 ALPHA_OUT_3
+ ALPHA_OUT_2 ALPHA_OUT_1 ALPHA_OUT_0 OFFSET_OUT_5 OFFSET_OUT_4 OFFSET_OUT_3 OFFSET_OUT_2 OFFSET_OUT_1 OFFSET_OUT_0] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_sequencer
