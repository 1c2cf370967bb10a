.subckt dac_driver VDD VSS BOT IN VG VREFP VCM VREFN DONE DONE_B UP DN size=1

* SIZES
* Widths scale with the unit count, so every branch has about the same RC.
* Above four units, one finger carries four units.
.param fingers = {max(1, size/4)}
.param drains = {ceil(fingers/2)}
.param sources = {fingers + 1 - drains}
.param wsample = {0.5u*size} $ MSB16 300 ohm at 0.8 V input and slow_cold, 0.12 ns on its plate
.param wvcm = {0.8u*size} $ only 0.68 V of drive at slow_cold, 14 kohm a unit there
.param wrefp = {0.6u*size} $ 10 kohm a unit at slow_cold, matched to the VCM switch
.param wrefn = {0.3u*size} $ full VDD of drive, 3.1 kohm a unit at slow_cold
.param wdrive = {0.3u*fingers} $ gate drivers follow the finger count
.param wstack = {4*wdrive} $ four in series pull up about as one of wdrive

* SWITCHES
XMSAMPLE IN VG BOT VSS sg13_lv_nmos w={wsample} l=0.13u ng={fingers}
+ ad={drains*wsample/fingers*0.34u} as={sources*wsample/fingers*0.34u}
+ pd={drains*2*(wsample/fingers+0.34u)} ps={sources*2*(wsample/fingers+0.34u)}
XMVCM BOT VCM_GATE VCM VSS sg13_lv_nmos w={wvcm} l=0.13u ng={fingers}
+ ad={drains*wvcm/fingers*0.34u} as={sources*wvcm/fingers*0.34u}
+ pd={drains*2*(wvcm/fingers+0.34u)} ps={sources*2*(wvcm/fingers+0.34u)}
XMREFP BOT REFP_GATE VREFP VDD sg13_lv_pmos w={wrefp} l=0.13u ng={fingers}
+ ad={drains*wrefp/fingers*0.34u} as={sources*wrefp/fingers*0.34u}
+ pd={drains*2*(wrefp/fingers+0.34u)} ps={sources*2*(wrefp/fingers+0.34u)}
XMREFN BOT REFN_GATE VREFN VSS sg13_lv_nmos w={wrefn} l=0.13u ng={fingers}
+ ad={drains*wrefn/fingers*0.34u} as={sources*wrefn/fingers*0.34u}
+ pd={drains*2*(wrefn/fingers+0.34u)} ps={sources*2*(wrefn/fingers+0.34u)}

* VCM HOLD
* High while the VREFP switch gate is on or the plate still samples. Sensing
* the gate itself keeps the VCM switch open until VREFP is off, and DONE from
* the side's sample_done cell keeps it open until VG has fallen.
XMSN1 VCM_HOLD REFP_GATE VCM_HOLD_MID VSS sg13_lv_nmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
XMSN2 VCM_HOLD_MID DONE VSS VSS sg13_lv_nmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
XMSP1 VCM_HOLD REFP_GATE VDD VDD sg13_lv_pmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
XMSP2 VCM_HOLD DONE VDD VDD sg13_lv_pmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}

* VCM SWITCH GATE
* High only with no request and both reference gates off. The last inputs
* to settle sit nearest the output.
XMVN1 VCM_GATE UP VSS VSS sg13_lv_nmos w={wdrive} l=0.13u ng=1
+ ad={wdrive*0.34u} as={wdrive*0.34u} pd={2*(wdrive+0.34u)} ps={2*(wdrive+0.34u)}
XMVN2 VCM_GATE DN VSS VSS sg13_lv_nmos w={wdrive} l=0.13u ng=1
+ ad={wdrive*0.34u} as={wdrive*0.34u} pd={2*(wdrive+0.34u)} ps={2*(wdrive+0.34u)}
XMVN3 VCM_GATE VCM_HOLD VSS VSS sg13_lv_nmos w={wdrive} l=0.13u ng=1
+ ad={wdrive*0.34u} as={wdrive*0.34u} pd={2*(wdrive+0.34u)} ps={2*(wdrive+0.34u)}
XMVN4 VCM_GATE REFN_GATE VSS VSS sg13_lv_nmos w={wdrive} l=0.13u ng=1
+ ad={wdrive*0.34u} as={wdrive*0.34u} pd={2*(wdrive+0.34u)} ps={2*(wdrive+0.34u)}
XMVP1 VCM_P1 UP VDD VDD sg13_lv_pmos w={wstack} l=0.13u ng=1
+ ad={wstack*0.34u} as={wstack*0.34u} pd={2*(wstack+0.34u)} ps={2*(wstack+0.34u)}
XMVP2 VCM_P2 DN VCM_P1 VDD sg13_lv_pmos w={wstack} l=0.13u ng=1
+ ad={wstack*0.34u} as={wstack*0.34u} pd={2*(wstack+0.34u)} ps={2*(wstack+0.34u)}
XMVP3 VCM_P3 REFN_GATE VCM_P2 VDD sg13_lv_pmos w={wstack} l=0.13u ng=1
+ ad={wstack*0.34u} as={wstack*0.34u} pd={2*(wstack+0.34u)} ps={2*(wstack+0.34u)}
XMVP4 VCM_GATE VCM_HOLD VCM_P3 VDD sg13_lv_pmos w={wstack} l=0.13u ng=1
+ ad={wstack*0.34u} as={wstack*0.34u} pd={2*(wstack+0.34u)} ps={2*(wstack+0.34u)}

* REFERENCES ENABLED
* A NOR input lets go only below the NMOS threshold, where the VCM switch,
* with its source near 0.4 V, is long off. The weak PMOS pair skews it further.
XMEN1 ENABLE VCM_GATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEN2 ENABLE DONE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEP1 ENABLE_MID DONE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEP2 ENABLE VCM_GATE ENABLE_MID VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* VREFP SWITCH GATE
XMPN1 REFP_GATE UP REFP_N1 VSS sg13_lv_nmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
XMPN2 REFP_N1 ENABLE VSS VSS sg13_lv_nmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
XMPP1 REFP_GATE UP VDD VDD sg13_lv_pmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
XMPP2 REFP_GATE ENABLE VDD VDD sg13_lv_pmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}

* VREFN SWITCH GATE
XMNN1 REFN_PRE DN REFN_N1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNN2 REFN_N1 ENABLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNP1 REFN_PRE DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNP2 REFN_PRE ENABLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNDN REFN_GATE REFN_PRE VSS VSS sg13_lv_nmos w={wdrive} l=0.13u ng=1
+ ad={wdrive*0.34u} as={wdrive*0.34u} pd={2*(wdrive+0.34u)} ps={2*(wdrive+0.34u)}
XMNDP REFN_GATE REFN_PRE VDD VDD sg13_lv_pmos w={2*wdrive} l=0.13u ng=1
+ ad={2*wdrive*0.34u} as={2*wdrive*0.34u} pd={2*(2*wdrive+0.34u)} ps={2*(2*wdrive+0.34u)}
.ends dac_driver
