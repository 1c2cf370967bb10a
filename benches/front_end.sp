front_end: held samples of a -1 dBFS sine on both sides of the core's sampling front end
.options reltol=1e-4

* FRAME
* 15 cycles in 32 frames of 500 ns (937.5 kHz). The first frame starts at
* 60 ns, after a hold that charges both boost capacitors.
.param frame=500n start=60n cycles=15 frames=32
.param amplitude={0.8*10**(-1/20)}

* SUPPLIES
vdd vdd 0 {vdd}
vrefp_source refp_source 0 {vref}
vcm_source vcm_source 0 {vcm}
vrefn_source refn_source 0 0
rrefp vrefp refp_source 1
rvcm vcm vcm_source 1
rrefn vrefn refn_source 1

* INPUT
* Phase 30 degrees keeps the samples off the sine's peaks and zeros.
vinp_source inp_source 0 sin({vcm} {amplitude/2} {cycles/(frames*frame)} 0 0 30)
vinn_source inn_source 0 sin({vcm} {-amplitude/2} {cycles/(frames*frame)} 0 0 30)
rinp inp inp_source 25
rinn inn inn_source 25

* CONTROL
* As the sequencer: SAMPLE and TOPRST rise at cycle 0, TOPRST falls at 4.5
* and SAMPLE at 5.0. CLKC stays low, which holds the comparator in reset as
* the core does until the strobe of s0 at 5.5, after the held charge is read.
* TOPRST is high from the start, so that the operating point has no floating
* top plate.
vsample_in sample_in 0 pulse(0 {vdd} {start} 100p 100p {156.25n-100p} {frame})
vtoprst_in toprst_in 0 pulse({vdd} 0 {start+140.625n} 100p 100p {359.375n-100p} {frame})
xbuf_sample sample sample_in vdd 0 sg13g2_buf_2
xbuf_toprst toprst toprst_in vdd 0 sg13g2_buf_2
xbuf_clkc clkc 0 vdd 0 sg13g2_buf_2

* WIRE LOADS, AS IN THE CORE
xw_sample sample 0 cparasitic c=25f
xw_toprst toprst 0 cparasitic c=10f
xw_clkc clkc 0 cparasitic c=5f
xw_inp inp 0 cparasitic c=20f
xw_inn inn 0 cparasitic c=20f
xw_vgp vgp 0 cparasitic c=10f
xw_vgn vgn 0 cparasitic c=10f
xw_vbias vbias 0 cparasitic c=5f
xw_topp topp 0 cparasitic c=5f
xw_topn topn 0 cparasitic c=5f
xw_donep donep 0 cparasitic c=10f
xw_donep_b donep_b 0 cparasitic c=10f
xw_donen donen 0 cparasitic c=10f
xw_donen_b donen_b 0 cparasitic c=10f

* P SIDE
xbootp vdd 0 inp vgp sample bootstrap
xrstp topp toplp vcm toprst 0 top_reset
xdacp topp toplp bmp4 bmp3 bmp2 bmp1 bmp0 bsp blp4 blp3 blp2 blp1 blp0 btp 0 cdac
xdonep vdd 0 sample donep donep_b sample_done
xdmp4 vdd 0 bmp4 inp vgp vrefp vcm vrefn donep donep_b 0 0 dac_driver size=16
xdmp3 vdd 0 bmp3 inp vgp vrefp vcm vrefn donep donep_b 0 0 dac_driver size=8
xdmp2 vdd 0 bmp2 inp vgp vrefp vcm vrefn donep donep_b 0 0 dac_driver size=4
xdmp1 vdd 0 bmp1 inp vgp vrefp vcm vrefn donep donep_b 0 0 dac_driver size=2
xdmp0 vdd 0 bmp0 inp vgp vrefp vcm vrefn donep donep_b 0 0 dac_driver size=1
xdsp vdd 0 bsp inp vgp vcm donep_b sample_driver
xdlp4 vdd 0 blp4 vrefp vcm vrefn 0 0 lsb_driver size=16
xdlp3 vdd 0 blp3 vrefp vcm vrefn 0 0 lsb_driver size=8
xdlp2 vdd 0 blp2 vrefp vcm vrefn 0 0 lsb_driver size=4
xdlp1 vdd 0 blp1 vrefp vcm vrefn 0 0 lsb_driver size=2
xdlp0 vdd 0 blp0 vrefp vcm vrefn 0 0 lsb_driver size=1
xdlpt vdd 0 btp vrefp vcm vrefn 0 0 lsb_driver size=1

* N SIDE
xbootn vdd 0 inn vgn sample bootstrap
xrstn topn topln vcm toprst 0 top_reset
xdacn topn topln bmn4 bmn3 bmn2 bmn1 bmn0 bsn bln4 bln3 bln2 bln1 bln0 vcm 0 cdac
xdonen vdd 0 sample donen donen_b sample_done
xdmn4 vdd 0 bmn4 inn vgn vrefp vcm vrefn donen donen_b 0 0 dac_driver size=16
xdmn3 vdd 0 bmn3 inn vgn vrefp vcm vrefn donen donen_b 0 0 dac_driver size=8
xdmn2 vdd 0 bmn2 inn vgn vrefp vcm vrefn donen donen_b 0 0 dac_driver size=4
xdmn1 vdd 0 bmn1 inn vgn vrefp vcm vrefn donen donen_b 0 0 dac_driver size=2
xdmn0 vdd 0 bmn0 inn vgn vrefp vcm vrefn donen donen_b 0 0 dac_driver size=1
xdsn vdd 0 bsn inn vgn vcm donen_b sample_driver
xdln4 vdd 0 bln4 vrefp vcm vrefn 0 0 lsb_driver size=16
xdln3 vdd 0 bln3 vrefp vcm vrefn 0 0 lsb_driver size=8
xdln2 vdd 0 bln2 vrefp vcm vrefn 0 0 lsb_driver size=4
xdln1 vdd 0 bln1 vrefp vcm vrefn 0 0 lsb_driver size=2
xdln0 vdd 0 bln0 vrefp vcm vrefn 0 0 lsb_driver size=1

* COMPARATOR AND BIAS
xcmp vdd 0 topn topp clkc outp outn vbias comparator
xbias vdd 0 vbias bias
xbuf_dec dec outp vdd 0 sg13g2_buf_1
xbuf_decn decn outn vdd 0 sg13g2_buf_1

.control
save v(topn) v(topp) v(sample) v(toprst) v(bmp4) v(bmn4) v(bmp3) v(bmn3) v(bmp2) v(bmn2) v(bmp1) v(bmn1) v(bmp0) v(bmn0) v(bsp) v(bsn)
tran 2n 15.74u

* HELD SAMPLES
* The post script reads the top plates' charge just after TOPRST opens, from
* the bottom plates weighted by their units and the top plates, and the
* differential top plates half a cycle after SAMPLE falls, just before the
* strobe of s0.
let held = v(topn) - v(topp)
let msb = 16 * (v(bmp4) - v(bmn4)) + 8 * (v(bmp3) - v(bmn3)) + 4 * (v(bmp2) - v(bmn2))
let plates = (msb + 2 * (v(bmp1) - v(bmn1)) + v(bmp0) - v(bmn0) + v(bsp) - v(bsn)) / 32
wrdata front_end.txt held v(sample) plates v(toprst)
rusage all
.endc
.end
