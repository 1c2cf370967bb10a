.subckt mbascal_core VDD VSS VREFP VCM VREFN INP INN CLK RST_N CAL_EN
+ ALPHA_IN_10 ALPHA_IN_9 ALPHA_IN_8 ALPHA_IN_7 ALPHA_IN_6 ALPHA_IN_5 ALPHA_IN_4 ALPHA_IN_3 ALPHA_IN_2 ALPHA_IN_1 ALPHA_IN_0
+ OFFSET_IN_5 OFFSET_IN_4 OFFSET_IN_3 OFFSET_IN_2 OFFSET_IN_1 OFFSET_IN_0
+ DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0 DOUT_VALID
+ CAL_DONE ALPHA_OUT_10 ALPHA_OUT_9 ALPHA_OUT_8 ALPHA_OUT_7 ALPHA_OUT_6 ALPHA_OUT_5 ALPHA_OUT_4 ALPHA_OUT_3 ALPHA_OUT_2 ALPHA_OUT_1 ALPHA_OUT_0
+ OFFSET_OUT_5 OFFSET_OUT_4 OFFSET_OUT_3 OFFSET_OUT_2 OFFSET_OUT_1 OFFSET_OUT_0

* SEQUENCER
xseq CLK RST_N CAL_EN
+ ALPHA_IN_10 ALPHA_IN_9 ALPHA_IN_8 ALPHA_IN_7 ALPHA_IN_6 ALPHA_IN_5 ALPHA_IN_4 ALPHA_IN_3 ALPHA_IN_2 ALPHA_IN_1 ALPHA_IN_0
+ OFFSET_IN_5 OFFSET_IN_4 OFFSET_IN_3 OFFSET_IN_2 OFFSET_IN_1 OFFSET_IN_0
+ DEC SAMPLE_Q TOPRST_Q CLKC_Q
+ UP_M_Q_4 UP_M_Q_3 UP_M_Q_2 UP_M_Q_1 UP_M_Q_0 DN_M_Q_4 DN_M_Q_3 DN_M_Q_2 DN_M_Q_1 DN_M_Q_0
+ UP_L_Q_4 UP_L_Q_3 UP_L_Q_2 UP_L_Q_1 UP_L_Q_0 DN_L_Q_4 DN_L_Q_3 DN_L_Q_2 DN_L_Q_1 DN_L_Q_0 UP_T_Q DN_T_Q
+ DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0 DOUT_VALID CAL_DONE
+ ALPHA_OUT_10 ALPHA_OUT_9 ALPHA_OUT_8 ALPHA_OUT_7 ALPHA_OUT_6 ALPHA_OUT_5 ALPHA_OUT_4 ALPHA_OUT_3 ALPHA_OUT_2 ALPHA_OUT_1 ALPHA_OUT_0
+ OFFSET_OUT_5 OFFSET_OUT_4 OFFSET_OUT_3 OFFSET_OUT_2 OFFSET_OUT_1 OFFSET_OUT_0
+ VDD VSS sar_sequencer

* LOGIC TO ANALOG BUFFERS
* SAMPLE's edge no longer sets the boost, since each bootstrap starts XMON
* only after its VG pull-down has let go (design note "Bootstrap boost and the
* SAMPLE edge"). The buf_2 stays, which is enough for its load.
xbuf_sample SAMPLE SAMPLE_Q VDD VSS sg13g2_buf_2
xbuf_toprst TOPRST TOPRST_Q VDD VSS sg13g2_buf_2
xbuf_clkc CLKC CLKC_Q VDD VSS sg13g2_buf_2
xbuf_up_m4 UP_M_4 UP_M_Q_4 VDD VSS sg13g2_buf_2
xbuf_up_m3 UP_M_3 UP_M_Q_3 VDD VSS sg13g2_buf_2
xbuf_up_m2 UP_M_2 UP_M_Q_2 VDD VSS sg13g2_buf_2
xbuf_up_m1 UP_M_1 UP_M_Q_1 VDD VSS sg13g2_buf_2
xbuf_up_m0 UP_M_0 UP_M_Q_0 VDD VSS sg13g2_buf_2
xbuf_dn_m4 DN_M_4 DN_M_Q_4 VDD VSS sg13g2_buf_2
xbuf_dn_m3 DN_M_3 DN_M_Q_3 VDD VSS sg13g2_buf_2
xbuf_dn_m2 DN_M_2 DN_M_Q_2 VDD VSS sg13g2_buf_2
xbuf_dn_m1 DN_M_1 DN_M_Q_1 VDD VSS sg13g2_buf_2
xbuf_dn_m0 DN_M_0 DN_M_Q_0 VDD VSS sg13g2_buf_2
xbuf_up_l4 UP_L_4 UP_L_Q_4 VDD VSS sg13g2_buf_2
xbuf_up_l3 UP_L_3 UP_L_Q_3 VDD VSS sg13g2_buf_2
xbuf_up_l2 UP_L_2 UP_L_Q_2 VDD VSS sg13g2_buf_2
xbuf_up_l1 UP_L_1 UP_L_Q_1 VDD VSS sg13g2_buf_2
xbuf_up_l0 UP_L_0 UP_L_Q_0 VDD VSS sg13g2_buf_2
xbuf_dn_l4 DN_L_4 DN_L_Q_4 VDD VSS sg13g2_buf_2
xbuf_dn_l3 DN_L_3 DN_L_Q_3 VDD VSS sg13g2_buf_2
xbuf_dn_l2 DN_L_2 DN_L_Q_2 VDD VSS sg13g2_buf_2
xbuf_dn_l1 DN_L_1 DN_L_Q_1 VDD VSS sg13g2_buf_2
xbuf_dn_l0 DN_L_0 DN_L_Q_0 VDD VSS sg13g2_buf_2
xbuf_up_t UP_T UP_T_Q VDD VSS sg13g2_buf_2
xbuf_dn_t DN_T DN_T_Q VDD VSS sg13g2_buf_2

* COMPARATOR TO LOGIC
xbuf_dec DEC OUTP VDD VSS sg13g2_buf_1
xbuf_decn DECN OUTN VDD VSS sg13g2_buf_1  ; matches the load on OUTP

* WIRE LOADS, ESTIMATED
xw_sample SAMPLE VSS cparasitic c=25f     ; about 250 um over both arrays
xw_toprst TOPRST VSS cparasitic c=10f
xw_clkc CLKC VSS cparasitic c=5f
xw_dec DEC VSS cparasitic c=5f
xw_inp INP VSS cparasitic c=20f
xw_inn INN VSS cparasitic c=20f
xw_vgp VGP VSS cparasitic c=10f
xw_vgn VGN VSS cparasitic c=10f
xw_vbias VBIAS VSS cparasitic c=5f
xw_topp TOPP VSS cparasitic c=5f        ; array to the comparator and the top reset
xw_topn TOPN VSS cparasitic c=5f
xw_donep DONEP VSS cparasitic c=10f     ; along one side's six drivers
xw_donep_b DONEP_B VSS cparasitic c=10f
xw_donen DONEN VSS cparasitic c=10f
xw_donen_b DONEN_B VSS cparasitic c=10f
xw_up_m4 UP_M_4 VSS cparasitic c=8f
xw_up_m3 UP_M_3 VSS cparasitic c=8f
xw_up_m2 UP_M_2 VSS cparasitic c=8f
xw_up_m1 UP_M_1 VSS cparasitic c=8f
xw_up_m0 UP_M_0 VSS cparasitic c=8f
xw_dn_m4 DN_M_4 VSS cparasitic c=8f
xw_dn_m3 DN_M_3 VSS cparasitic c=8f
xw_dn_m2 DN_M_2 VSS cparasitic c=8f
xw_dn_m1 DN_M_1 VSS cparasitic c=8f
xw_dn_m0 DN_M_0 VSS cparasitic c=8f
xw_up_l4 UP_L_4 VSS cparasitic c=8f
xw_up_l3 UP_L_3 VSS cparasitic c=8f
xw_up_l2 UP_L_2 VSS cparasitic c=8f
xw_up_l1 UP_L_1 VSS cparasitic c=8f
xw_up_l0 UP_L_0 VSS cparasitic c=8f
xw_dn_l4 DN_L_4 VSS cparasitic c=8f
xw_dn_l3 DN_L_3 VSS cparasitic c=8f
xw_dn_l2 DN_L_2 VSS cparasitic c=8f
xw_dn_l1 DN_L_1 VSS cparasitic c=8f
xw_dn_l0 DN_L_0 VSS cparasitic c=8f
xw_up_t UP_T VSS cparasitic c=8f        ; P side only, kept at the LSB lines' estimate
xw_dn_t DN_T VSS cparasitic c=8f

* P SIDE
xbootp VDD VSS INP VGP SAMPLE bootstrap
xrstp TOPP TOPLP VCM TOPRST VSS top_reset
xdacp TOPP TOPLP BMP4 BMP3 BMP2 BMP1 BMP0 BSP
+ BLP4 BLP3 BLP2 BLP1 BLP0 BTP VSS cdac
xdonep VDD VSS SAMPLE DONEP DONEP_B sample_done
xdmp4 VDD VSS BMP4 INP VGP VREFP VCM VREFN DONEP DONEP_B UP_M_4 DN_M_4 dac_driver size=16
xdmp3 VDD VSS BMP3 INP VGP VREFP VCM VREFN DONEP DONEP_B UP_M_3 DN_M_3 dac_driver size=8
xdmp2 VDD VSS BMP2 INP VGP VREFP VCM VREFN DONEP DONEP_B UP_M_2 DN_M_2 dac_driver size=4
xdmp1 VDD VSS BMP1 INP VGP VREFP VCM VREFN DONEP DONEP_B UP_M_1 DN_M_1 dac_driver size=2
xdmp0 VDD VSS BMP0 INP VGP VREFP VCM VREFN DONEP DONEP_B UP_M_0 DN_M_0 dac_driver size=1
xdsp VDD VSS BSP INP VGP VCM DONEP_B sample_driver
xdlp4 VDD VSS BLP4 VREFP VCM VREFN UP_L_4 DN_L_4 lsb_driver size=16
xdlp3 VDD VSS BLP3 VREFP VCM VREFN UP_L_3 DN_L_3 lsb_driver size=8
xdlp2 VDD VSS BLP2 VREFP VCM VREFN UP_L_2 DN_L_2 lsb_driver size=4
xdlp1 VDD VSS BLP1 VREFP VCM VREFN UP_L_1 DN_L_1 lsb_driver size=2
xdlp0 VDD VSS BLP0 VREFP VCM VREFN UP_L_0 DN_L_0 lsb_driver size=1
* The termination moves in calibration frames only, against s10. The N side's stays on VCM.
xdlpt VDD VSS BTP VREFP VCM VREFN UP_T DN_T lsb_driver size=1

* N SIDE
xbootn VDD VSS INN VGN SAMPLE bootstrap
xrstn TOPN TOPLN VCM TOPRST VSS top_reset
xdacn TOPN TOPLN BMN4 BMN3 BMN2 BMN1 BMN0 BSN
+ BLN4 BLN3 BLN2 BLN1 BLN0 VCM VSS cdac
xdonen VDD VSS SAMPLE DONEN DONEN_B sample_done
xdmn4 VDD VSS BMN4 INN VGN VREFP VCM VREFN DONEN DONEN_B DN_M_4 UP_M_4 dac_driver size=16
xdmn3 VDD VSS BMN3 INN VGN VREFP VCM VREFN DONEN DONEN_B DN_M_3 UP_M_3 dac_driver size=8
xdmn2 VDD VSS BMN2 INN VGN VREFP VCM VREFN DONEN DONEN_B DN_M_2 UP_M_2 dac_driver size=4
xdmn1 VDD VSS BMN1 INN VGN VREFP VCM VREFN DONEN DONEN_B DN_M_1 UP_M_1 dac_driver size=2
xdmn0 VDD VSS BMN0 INN VGN VREFP VCM VREFN DONEN DONEN_B DN_M_0 UP_M_0 dac_driver size=1
xdsn VDD VSS BSN INN VGN VCM DONEN_B sample_driver
xdln4 VDD VSS BLN4 VREFP VCM VREFN DN_L_4 UP_L_4 lsb_driver size=16
xdln3 VDD VSS BLN3 VREFP VCM VREFN DN_L_3 UP_L_3 lsb_driver size=8
xdln2 VDD VSS BLN2 VREFP VCM VREFN DN_L_2 UP_L_2 lsb_driver size=4
xdln1 VDD VSS BLN1 VREFP VCM VREFN DN_L_1 UP_L_1 lsb_driver size=2
xdln0 VDD VSS BLN0 VREFP VCM VREFN DN_L_0 UP_L_0 lsb_driver size=1

* COMPARATOR AND BIAS
xcmp VDD VSS TOPN TOPP CLKC OUTP OUTN VBIAS comparator  ; INP on TOPN, so DEC = 1 means the residue is positive
xbias VDD VSS VBIAS bias
.ends mbascal_core
