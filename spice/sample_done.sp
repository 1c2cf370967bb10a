.subckt sample_done VDD VSS SAMPLE DONE DONE_B

* DELAY LINE
* The VCM switches must close only after the bootstrap has pulled VG down.
* That pull-down waits two long-channel stages of its own, so we wait four of
* the same length, which track it over process and temperature.
XMD1N DELAY1 SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1P DELAY1 SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2N DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2P DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD3N DELAY3 DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3P DELAY3 DELAY2 VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4N DELAY4 DELAY3 VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4P DELAY4 DELAY3 VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DONE
* Falls at once when SAMPLE rises, rises four stages after SAMPLE falls. It
* drives five gate pairs, DONE_B and its wire, so the
* PMOS pair is wide.
XMDN1 DONE SAMPLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN2 DONE DELAY4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDP1 DONE_MID SAMPLE VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMDP2 DONE DELAY4 DONE_MID VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* DONE_B
XMBN DONE_B DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBP DONE_B DONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends sample_done
