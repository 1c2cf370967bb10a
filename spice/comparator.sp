.subckt comparator VDD VSS INP INN CLKC OUTP OUTN VBIAS

* PREAMPLIFIER
XTAIL tail VBIAS VDD VDD sg13_lv_pmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u ; 8x the bias unit for 40 uA, wide for a low Vdsat at slow_cold
XINP amp_n INP tail tail sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u ; gm/Id near 20, 1 mV sigma, input capacitance
XINN amp_p INN tail tail sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u ; as XINP

* Each dummy carries half the pair's width on both terminals, so its overlap equals the pair's gate-drain overlap.
* Tied to the opposite output it cancels the Miller charge, which would otherwise add over 100 fF to each input.
XNEUP amp_p INP amp_p tail sg13_lv_pmos w=12u l=0.2u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u ; half of XINP
XNEUN amp_n INN amp_n tail sg13_lv_pmos w=12u l=0.2u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u ; half of XINN

XLOADP amp_p VSS VSS rppd w=0.5u l=100u b=0 ; 52 kOhm sets the gain, narrow for low capacitance
XLOADN amp_n VSS VSS rppd w=0.5u l=100u b=0 ; as XLOADP

* The sinks take most of the pair current. Their gate comes from a quarter-scale replica of one side,
* so the outputs settle near the replica's Vgs instead of at I*R, which is PTAT and would leave the pair in triode at fast_hot.
XSINKP amp_p sink VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; long, for low gm and good matching
XSINKN amp_n sink VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; as XSINKP
XREPP sink VBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; quarter of one side's current
XREPN sink sink VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter of a sink
XREPR sink VSS VSS rppd w=0.5u l=400u b=0 ; 4x a load

XCamp_p amp_p VSS cparasitic c=5f ; estimated wire load
XCamp_n amp_n VSS cparasitic c=5f ; estimated wire load

* CLOCK
XCLKP clkb CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the latch tail and four resets
XCLKN clkb CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCclkb clkb VSS cparasitic c=3f ; estimated wire load

* PREAMP EQUALISER
* The preamp outputs are never reset, and after a full-scale decision they recover with about 2.3 ns at
* slow_cold, which leaves 44 uV of the last decision at the next strobe. A pulse after each fall of CLKC,
* which is when the DAC moves, shorts them while TOP settles. The pulse is CLKC low while a slow copy of it
* is still high, and it never overlaps a strobe.
XDELP clkd_b CLKC VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up sets the pulse, 0.99 ns at fast_hot -40 C to 2.23 ns at slow_cold 105 C
XDELN clkd_b CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fast reset, ready long before the next fall
XDELC VSS clkd_b VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate capacitor, 15 fF (slow_cold) to 20 fF (fast_hot) over its rise
XEQP1 eq_mid CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR of CLKC and the slow copy
XEQP2 eq clkd_b eq_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEQN1 eq CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQN2 eq clkd_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQ amp_p eq amp_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few kOhm against tens of fF, symmetric injection
XCclkd_b clkd_b VSS cparasitic c=1f ; estimated wire load
XCeq eq VSS cparasitic c=2f ; estimated wire load

* STRONGARM
XLATCH VDD VSS amp_p amp_n clkb clkb clkb lat_p lat_n comparator_latch

* SR LATCH
* The StrongARM outputs see only these inverters, whose outputs are both high through every reset.
* A NOR latch on lat_p and lat_n loads them with gates whose drains hold the last decision, which favours the opposite decision by 30 uV at fast_hot.
XSETP1 setb_p lat_p VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong pull-up keeps the threshold above the common-mode hump of lat_p and lat_n
XSETP2 setb_p lat_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSETN1 setb_n lat_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XSETP1
XSETN2 setb_n lat_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCsetb_p setb_p VSS cparasitic c=1f ; estimated wire load
XCsetb_n setb_n VSS cparasitic c=1f ; estimated wire load

XOUTP1 OUTP setb_p VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND with active-low set, drives a buffer and wire
XOUTP2 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUTP3 OUTP setb_p outp_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair at twice the single width
XOUTP4 outp_stack OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUTN1 OUTN setb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XOUTP1
XOUTN2 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUTN3 OUTN setb_n outn_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUTN4 outn_stack OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator

* The latch has separate enable and reset pins only so that a testbench can hold it in its integrating state.
.subckt comparator_latch VDD VSS INP INN ENABLE_N RESET_MID RESET_OUT LATP LATN

* INTEGRATION
XTAIL ltail ENABLE_N VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, stretches integration to cut noise
XINP mid_p INN ltail VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; gm for noise, 2 mV sigma
XINN mid_n INP ltail VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; as XINP

* REGENERATION
XCROSSPP LATP LATN mid_p VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum length for speed
XCROSSPN LATN LATP mid_n VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCROSSNP LATP LATN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCROSSNN LATN LATP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET
XRESETP LATP RESET_OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, clears within half a cycle
XRESETN LATN RESET_OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRESETMP mid_p RESET_MID VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRESETMN mid_n RESET_MID VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XClatp LATP VSS cparasitic c=2f ; estimated wire load
XClatn LATN VSS cparasitic c=2f ; estimated wire load

.ends comparator_latch
