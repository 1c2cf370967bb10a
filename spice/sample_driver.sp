.subckt sample_driver VDD VSS BOT IN VG VCM DONE_B

* SWITCHES
XMSAMPLE IN VG BOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as MSB1, 6.5 kohm at slow_cold
XMVCM BOT VCM_GATE VCM VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as one unit of dac_driver

* VCM SWITCH GATE
* The sampling unit never moves to a reference, so its VCM switch only
* follows the side's DONE. One inverter on DONE_B closes it together with
* the MSB array's VCM switches. Driven from DONE itself it closed 0.3 ns
* early, and the MSB array's move then kicked its plate 0.19 V past VCM.
XMGN VCM_GATE DONE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP VCM_GATE DONE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sample_driver
