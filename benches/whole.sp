* mbascal whole converter: DC inputs through the macro's ports
* Not runnable alone: mbascal/whole.py puts the corner, the cells, the per-run parameters and the .tran line ahead of it.

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vrefp_s VREFP_S 0 {vref}
vcm_s VCM_S 0 {vcm}
vrefn_s VREFN_S 0 0
rrefp VREFP_S VREFP 1
rcm VCM_S VCM 1
rrefn VREFN_S VREFN 1

* INPUT, 25 OHM A SIDE
einp INP_S VCM_S SIG 0 0.5
einn INN_S VCM_S SIG 0 -0.5
rinp INP_S INP 25
rinn INN_S INN 25

* CLOCK AND CONTROL, 100 PS EDGES
vclk CLK_S 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
rclk CLK_S CLK 50
vrst RST_S 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rrst RST_S RST_N 50
vcal CAL_EN 0 {vdd*cal_en}

* ALPHA_IN
valpha10 ALPHA_IN_10 0 {vdd*alpha_bit_10}
valpha9 ALPHA_IN_9 0 {vdd*alpha_bit_9}
valpha8 ALPHA_IN_8 0 {vdd*alpha_bit_8}
valpha7 ALPHA_IN_7 0 {vdd*alpha_bit_7}
valpha6 ALPHA_IN_6 0 {vdd*alpha_bit_6}
valpha5 ALPHA_IN_5 0 {vdd*alpha_bit_5}
valpha4 ALPHA_IN_4 0 {vdd*alpha_bit_4}
valpha3 ALPHA_IN_3 0 {vdd*alpha_bit_3}
valpha2 ALPHA_IN_2 0 {vdd*alpha_bit_2}
valpha1 ALPHA_IN_1 0 {vdd*alpha_bit_1}
valpha0 ALPHA_IN_0 0 {vdd*alpha_bit_0}

* OFFSET_IN
voffset5 OFFSET_IN_5 0 {vdd*offset_bit_5}
voffset4 OFFSET_IN_4 0 {vdd*offset_bit_4}
voffset3 OFFSET_IN_3 0 {vdd*offset_bit_3}
voffset2 OFFSET_IN_2 0 {vdd*offset_bit_2}
voffset1 OFFSET_IN_1 0 {vdd*offset_bit_1}
voffset0 OFFSET_IN_0 0 {vdd*offset_bit_0}

* MACRO
xcore VDD 0 VREFP VCM VREFN INP INN CLK RST_N CAL_EN
+ ALPHA_IN_10 ALPHA_IN_9 ALPHA_IN_8 ALPHA_IN_7 ALPHA_IN_6 ALPHA_IN_5 ALPHA_IN_4 ALPHA_IN_3 ALPHA_IN_2 ALPHA_IN_1 ALPHA_IN_0
+ OFFSET_IN_5 OFFSET_IN_4 OFFSET_IN_3 OFFSET_IN_2 OFFSET_IN_1 OFFSET_IN_0
+ DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0 DOUT_VALID
+ CAL_DONE ALPHA_OUT_10 ALPHA_OUT_9 ALPHA_OUT_8 ALPHA_OUT_7 ALPHA_OUT_6 ALPHA_OUT_5 ALPHA_OUT_4 ALPHA_OUT_3 ALPHA_OUT_2 ALPHA_OUT_1 ALPHA_OUT_0
+ OFFSET_OUT_5 OFFSET_OUT_4 OFFSET_OUT_3 OFFSET_OUT_2 OFFSET_OUT_1 OFFSET_OUT_0 mbascal_core

* OUTPUT LOADS, ONE GATE AND ITS WIRE EACH
xload_dout9 DOUT_9 0 cparasitic c=10f
xload_dout8 DOUT_8 0 cparasitic c=10f
xload_dout7 DOUT_7 0 cparasitic c=10f
xload_dout6 DOUT_6 0 cparasitic c=10f
xload_dout5 DOUT_5 0 cparasitic c=10f
xload_dout4 DOUT_4 0 cparasitic c=10f
xload_dout3 DOUT_3 0 cparasitic c=10f
xload_dout2 DOUT_2 0 cparasitic c=10f
xload_dout1 DOUT_1 0 cparasitic c=10f
xload_dout0 DOUT_0 0 cparasitic c=10f
xload_valid DOUT_VALID 0 cparasitic c=10f
xload_done CAL_DONE 0 cparasitic c=10f
xload_alpha10 ALPHA_OUT_10 0 cparasitic c=10f
xload_alpha9 ALPHA_OUT_9 0 cparasitic c=10f
xload_alpha8 ALPHA_OUT_8 0 cparasitic c=10f
xload_alpha7 ALPHA_OUT_7 0 cparasitic c=10f
xload_alpha6 ALPHA_OUT_6 0 cparasitic c=10f
xload_alpha5 ALPHA_OUT_5 0 cparasitic c=10f
xload_alpha4 ALPHA_OUT_4 0 cparasitic c=10f
xload_alpha3 ALPHA_OUT_3 0 cparasitic c=10f
xload_alpha2 ALPHA_OUT_2 0 cparasitic c=10f
xload_alpha1 ALPHA_OUT_1 0 cparasitic c=10f
xload_alpha0 ALPHA_OUT_0 0 cparasitic c=10f
xload_offset5 OFFSET_OUT_5 0 cparasitic c=10f
xload_offset4 OFFSET_OUT_4 0 cparasitic c=10f
xload_offset3 OFFSET_OUT_3 0 cparasitic c=10f
xload_offset2 OFFSET_OUT_2 0 cparasitic c=10f
xload_offset1 OFFSET_OUT_1 0 cparasitic c=10f
xload_offset0 OFFSET_OUT_0 0 cparasitic c=10f

* XSPICE drops trtol to 1 by default, which doubles the run time here. KLU
* gives the same timepoints and iterations as the default solver, faster.
.option xtrtol=7 klu
.control
save v(INP) v(INN) v(DOUT_VALID) v(DOUT_9) v(DOUT_8) v(DOUT_7) v(DOUT_6) v(DOUT_5) v(DOUT_4) v(DOUT_3) v(DOUT_2) v(DOUT_1) v(DOUT_0) v(xcore.TOPRST) v(xcore.SAMPLE) i(vdd) v(CAL_DONE) v(ALPHA_OUT_10) v(ALPHA_OUT_9) v(ALPHA_OUT_8) v(ALPHA_OUT_7) v(ALPHA_OUT_6) v(ALPHA_OUT_5) v(ALPHA_OUT_4) v(ALPHA_OUT_3) v(ALPHA_OUT_2) v(ALPHA_OUT_1) v(ALPHA_OUT_0) v(OFFSET_OUT_5) v(OFFSET_OUT_4) v(OFFSET_OUT_3) v(OFFSET_OUT_2) v(OFFSET_OUT_1) v(OFFSET_OUT_0) v(xcore.TOPP) v(xcore.TOPN) v(xcore.xcmp.eq)
run
rusage all
wrdata whole.txt v(INP) v(INN) v(DOUT_VALID) v(DOUT_9) v(DOUT_8) v(DOUT_7) v(DOUT_6) v(DOUT_5) v(DOUT_4) v(DOUT_3) v(DOUT_2) v(DOUT_1) v(DOUT_0) v(xcore.TOPRST) v(xcore.SAMPLE) i(vdd) v(CAL_DONE) v(ALPHA_OUT_10) v(ALPHA_OUT_9) v(ALPHA_OUT_8) v(ALPHA_OUT_7) v(ALPHA_OUT_6) v(ALPHA_OUT_5) v(ALPHA_OUT_4) v(ALPHA_OUT_3) v(ALPHA_OUT_2) v(ALPHA_OUT_1) v(ALPHA_OUT_0) v(OFFSET_OUT_5) v(OFFSET_OUT_4) v(OFFSET_OUT_3) v(OFFSET_OUT_2) v(OFFSET_OUT_1) v(OFFSET_OUT_0) v(xcore.TOPP) v(xcore.TOPN) v(xcore.xcmp.eq)
.endc
.end
