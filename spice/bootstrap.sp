.subckt bootstrap VDD VSS IN VG SAMPLE

* DELAYED SAMPLE
XMD1N DELAY1 SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel sets the delay
XMD1P DELAY1 SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2N DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2P DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SHORT DELAY
* PULL releases VG a short delay after SAMPLE rises, and START lets XMON
* conduct only after that.
XML1N LATE_B SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1P LATE_B SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2N LATE LATE_B VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2P LATE LATE_B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PHASES
* HOLD rises at SAMPLE's fall and falls late. PULL and EARLY rise late and fall
* at SAMPLE's rise, PULL a short delay after EARLY. The bottom plate is thus
* held at VSS whenever VG moves, and the top plate is near VDD when VG falls.
XMHN1 HOLD SAMPLE HOLD_MID VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMHN2 HOLD_MID DELAY2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMHP1 HOLD SAMPLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so XMBOT turns on gradually
XMHP2 HOLD DELAY2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPN1 PULL LATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPN2 PULL DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPP1 PULL_MID LATE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPP2 PULL DELAY2 PULL_MID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMEN1 EARLY SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEN2 EARLY DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEP1 EARLY_MID SAMPLE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMEP2 EARLY DELAY2 EARLY_MID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMIPN EARLY_B EARLY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIPP EARLY_B EARLY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* START
* XMON may conduct only once PULL is low, so no boost charge reaches VSS
* through XMPD however fast SAMPLE rises. START is SAMPLE after PULL's fall,
* and it falls one stage after SAMPLE. The series PMOS pair is weak against
* the NMOS, so START rises only with PULL near VSS.
XMSN1 START LATE_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSN2 START PULL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSP1 START_MID LATE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSP2 START PULL START_MID VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BOOST CAPACITOR
* Load on VG at a 0 V input, the worst, as the charge that a step of VG from
* VSS to the input plus VDD draws (ngspice, slow_cold, tt, fast_hot):
*   the six sample switch gates, 16 units of MSB16 to the sampling unit   21.8  23.4  25.1 fF
*   XMIN, XMFOL, XMCHG and XMOFF gates and XMCAS's drain junction         10.6  11.7  12.8 fF
*   wire, 10 fF in the core and XCVG here                                 15    15    15   fF
* The total is 47 to 53 fF against 326, 296 and 267 fF of XCB, so the
* capacitor is 6.9, 5.9 and 5.0 times its load. XMON's drain junction lies
* between VG and TOP, which XMON joins, so it draws nothing.
XCB TOP BOTTOM cap_cmim w=14u l=14u $ 296 fF at tt, 10% more at wcs and less at bcs
XCTOP TOP VSS cparasitic c=3f $ estimated wire load: n-wells and routing on the top plate

* HOLD: CHARGE TO VDD
XMBOT BOTTOM HOLD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ wins over XMIN while VG is still high
XMCHG VDD VG TOP TOP sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refills the capacitor during hold
XMOFF GATE_ON VG TOP TOP sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, XMSTART must win at slow_cold
XMGOFF GATE_ON EARLY_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens XMON before VG falls

* TRACK: TOP PLATE TO VG, BOTTOM PLATE TO IN
XMON VG GATE_ON TOP TOP sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charges the switch gates in about 1 ns
XMIN IN VG BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries only the bottom plate, small so XMBOT wins
XMFOL GATE_ON VG BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only holds GATE_ON at the bottom plate
XMSTART GATE_ON START BOTTOM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overcomes XMOFF at slow_cold
XCGON GATE_ON VSS cparasitic c=1f $ estimated wire load

* GATE PULL-DOWN
* The cascode with its gate at VDD keeps the pull-down device below VDD.
XMCAS VG VDD CASCODE VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds VG while every plate moves to VCM
XMPD CASCODE PULL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCVG VG VSS cparasitic c=5f $ estimated wire load: VG runs to six drivers
.ends bootstrap
