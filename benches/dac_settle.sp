dac_settle: settling of one side's TOP node, loaded by the comparator
.include $ROOT/spice/bootstrap.sp
.include $ROOT/spice/dac_driver.sp
.include $ROOT/spice/lsb_driver.sp
.include $ROOT/spice/sample_done.sp
.include $ROOT/spice/sample_driver.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/spice/top_reset.sp
.options reltol=1e-4

* SUPPLIES
* The buffers and the comparator have their own supplies, so the cells' current is read alone.
vdd vdd 0 {vdd}
vdd_buffers vdd_buffers 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}
vrefp_source refp_source 0 {vref}
vcm_source vcm_source 0 {vcm}
vrefn_source refn_source 0 0
rrefp vrefp refp_source 1
rvcm vcm vcm_source 1
rrefn vrefn refn_source 1

* INPUT
* 0.8 V for the first frame and 0 V for the second, through 25 ohm. The
* change falls between the measured windows.
vin_source in_source 0 pwl(0 0.8 240n 0.8 250n 0)
rin in in_source 25

* CONTROL
* Frame A starts at 20 ns: TOPRST falls at 4.5 cycles, SAMPLE at 5, MSB16
* moves up at 6 and LSB16 at 7. Frame B starts at 270 ns and moves both down.
vsample_in sample_in 0 pwl(0 0 20n 0 20.1n {vdd} 176.25n {vdd} 176.35n 0 270n 0 270.1n {vdd} 426.25n {vdd} 426.35n 0)
vtoprst_in toprst_in 0 pwl(0 {vdd} 160.625n {vdd} 160.725n 0 270n 0 270.1n {vdd} 410.625n {vdd} 410.725n 0)
vup_msb_in up_msb_in 0 pwl(0 0 207.5n 0 207.6n {vdd} 270n {vdd} 270.1n 0)
vup_lsb_in up_lsb_in 0 pwl(0 0 238.75n 0 238.85n {vdd} 270n {vdd} 270.1n 0)
vdn_msb_in dn_msb_in 0 pwl(0 0 457.5n 0 457.6n {vdd})
vdn_lsb_in dn_lsb_in 0 pwl(0 0 488.75n 0 488.85n {vdd})
xbuf_sample sample sample_in vdd_buffers 0 sg13g2_buf_2
xbuf_toprst toprst toprst_in vdd_buffers 0 sg13g2_buf_2
xbuf_up_msb up_msb up_msb_in vdd_buffers 0 sg13g2_buf_2
xbuf_up_lsb up_lsb up_lsb_in vdd_buffers 0 sg13g2_buf_2
xbuf_dn_msb dn_msb dn_msb_in vdd_buffers 0 sg13g2_buf_2
xbuf_dn_lsb dn_lsb dn_lsb_in vdd_buffers 0 sg13g2_buf_2

* ONE SIDE
* The LSB-array drivers have no sample switch, so their plates stay at VCM
* (or at a preset reference) while the MSB array tracks.
xboot vdd 0 in vg sample bootstrap
xdone vdd 0 sample done done_b sample_done
xdac top topl bm4 bm3 bm2 bm1 bm0 bs bl4 bl3 bl2 bl1 bl0 vcm 0 cdac
xreset top topl vcm toprst 0 top_reset
xw_top top 0 cparasitic c=5f $ estimated wire to the comparator and the top reset
xm4 vdd 0 bm4 in vg vrefp vcm vrefn done done_b up_msb dn_msb dac_driver size=16
xm3 vdd 0 bm3 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=8
xm2 vdd 0 bm2 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=4
xm1 vdd 0 bm1 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=2
xm0 vdd 0 bm0 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=1
xs vdd 0 bs in vg vcm done_b sample_driver
xl4 vdd 0 bl4 vrefp vcm vrefn up_lsb dn_lsb lsb_driver size=16
xl3 vdd 0 bl3 vrefp vcm vrefn 0 0 lsb_driver size=8
xl2 vdd 0 bl2 vrefp vcm vrefn 0 0 lsb_driver size=4
xl1 vdd 0 bl1 vrefp vcm vrefn 0 0 lsb_driver size=2
xl0 vdd 0 bl0 vrefp vcm vrefn 0 0 lsb_driver size=1

* OTHER SIDE
* The comparator's other input is a TOP of its own, reset with this one and held by an array whose plates
* stay at VCM.
xreset_other top_other topl_other vcm toprst 0 top_reset
xdac_other top_other topl_other vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac
xw_top_other top_other 0 cparasitic c=5f

* COMPARATOR
* CLKC runs through every frame, strobing as CLK falls, with the core's buffer and wire.
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 15.525n 31.25n)
xclkgate clkcq clk vdd_buffers 0 sg13g2_inv_1
xbuf_clkc clkc clkcq vdd_buffers 0 sg13g2_buf_2
xw_clkc clkc 0 cparasitic c=5f
xbias vdd_comparator 0 vbias bias
xw_vbias vbias 0 cparasitic c=5f
xcmp vdd_comparator 0 top_other top clkc outp outn vbias comparator
xloadp loadp outp vdd_buffers 0 sg13g2_buf_1
xloadn loadn outn vdd_buffers 0 sg13g2_buf_1
xw_outp outp 0 cparasitic c=5f
xw_outn outn 0 cparasitic c=5f

.control
tran 0.2n 520n

* TOP as the comparator sees it, against the other input. Each settling window
* ends 0.1 ns before the strobe that follows the move, and its final value is
* read there, because a strobe kicks both floating TOP nodes and the DAC's
* settling is judged on what the comparator decides.
let topdiff = v(top) - v(top_other)

* STEP SIZES
* One output LSB at TOP is a 256th of the MSB16 step. One raw LSB is the step
* of one LSB-array code referred to TOP, a 16th of the LSB16 step.
meas tran a_before_msb find topdiff at=207n
meas tran a_before_lsb find topdiff at=238.5n
meas tran a_end find topdiff at=269.5n
meas tran b_before_msb find topdiff at=457n
meas tran b_before_lsb find topdiff at=488.5n
meas tran b_end find topdiff at=519.5n
let a_lsb = abs(a_before_lsb - a_before_msb) / 256
let a_raw_lsb = abs(a_end - a_before_lsb) / 16
let b_lsb = abs(b_before_lsb - b_before_msb) / 256
let b_raw_lsb = abs(b_end - b_before_lsb) / 16

* MOVE TO VCM
* Settled from the last time TOP leaves its value at the strobe by more than 1 LSB.
meas tran a_vcm_final find topdiff at=191.775n
meas tran b_vcm_final find topdiff at=441.775n
let a_vcm_error = abs(topdiff - a_vcm_final) - a_lsb
let b_vcm_error = abs(topdiff - b_vcm_final) - b_lsb
meas tran a_vcm_settled when a_vcm_error=0 fall=last from=176.3n to=191.775n
meas tran b_vcm_settled when b_vcm_error=0 fall=last from=426.3n to=441.775n
let vcm_settle_ns = 1e9 * (a_vcm_settled - 176.3n)
if b_vcm_settled - 426.3n > a_vcm_settled - 176.3n
  let vcm_settle_ns = 1e9 * (b_vcm_settled - 426.3n)
end

* REFERENCE STEP
meas tran a_ref_final find topdiff at=223.025n
meas tran b_ref_final find topdiff at=473.025n
let a_ref_error = abs(topdiff - a_ref_final) - a_raw_lsb / 4
let b_ref_error = abs(topdiff - b_ref_final) - b_raw_lsb / 4
meas tran a_ref_settled when a_ref_error=0 fall=last from=207.55n to=223.025n
meas tran b_ref_settled when b_ref_error=0 fall=last from=457.55n to=473.025n
let ref_settle_ns = 1e9 * (a_ref_settled - 207.55n)
if b_ref_settled - 457.55n > a_ref_settled - 207.55n
  let ref_settle_ns = 1e9 * (b_ref_settled - 457.55n)
end

* Drift over the last 5 ns before each strobe, in raw LSB
meas tran a_early find topdiff at=218.025n
meas tran b_early find topdiff at=468.025n
let ref_drift_lsb = abs(a_ref_final - a_early) / a_raw_lsb
if abs(b_ref_final - b_early) / b_raw_lsb > ref_drift_lsb
  let ref_drift_lsb = abs(b_ref_final - b_early) / b_raw_lsb
end

* BREAK BEFORE MAKE
* At SAMPLE's fall, VG must be below 0.3 V before the VCM gate rises above it.
* At a reference move, the VCM gate must be below 0.5 V before the reference
* gate passes 0.5 V (VREFP) or 0.3 V (VREFN). At the release of LSB16 the
* reference gate must be off before the VCM gate rises above 0.5 V.
meas tran a_vg_low when v(vg)=0.3 fall=1 from=176.3n to=207n
meas tran a_vcm_close when v(xm4.vcm_gate)=0.3 rise=1 from=176.3n to=207n
meas tran b_vg_low when v(vg)=0.3 fall=1 from=426.3n to=457n
meas tran b_vcm_close when v(xm4.vcm_gate)=0.3 rise=1 from=426.3n to=457n
let bbm_sample_ns = 1e9 * (a_vcm_close - a_vg_low)
if b_vcm_close - b_vg_low < a_vcm_close - a_vg_low
  let bbm_sample_ns = 1e9 * (b_vcm_close - b_vg_low)
end
meas tran a_vcm_open when v(xm4.vcm_gate)=0.5 fall=1 from=207.55n to=238.5n
meas tran a_ref_close when v(xm4.refp_gate)=0.5 fall=1 from=207.55n to=238.5n
meas tran b_vcm_open when v(xm4.vcm_gate)=0.5 fall=1 from=457.55n to=488.5n
meas tran b_ref_close when v(xm4.refn_gate)=0.3 rise=1 from=457.55n to=488.5n
let bbm_ref_ns = 1e9 * (a_ref_close - a_vcm_open)
if b_ref_close - b_vcm_open < a_ref_close - a_vcm_open
  let bbm_ref_ns = 1e9 * (b_ref_close - b_vcm_open)
end
meas tran release_ref_open when v(xl4.refp_gate)=0.5 rise=1 from=270n to=290n
meas tran release_vcm_close when v(xl4.vcm_gate)=0.5 rise=1 from=270n to=290n
let bbm_release_ns = 1e9 * (release_vcm_close - release_ref_open)

* STATIC CURRENT
* Cells only, while the MSB array tracks and nothing switches
meas tran idd_track avg i(vdd) from=60n to=150n
let idd_static_ua = -1e6 * idd_track

echo "ref_settle_ns = $&ref_settle_ns"
echo "ref_drift_lsb = $&ref_drift_lsb"
echo "vcm_settle_ns = $&vcm_settle_ns"
echo "bbm_sample_ns = $&bbm_sample_ns"
echo "bbm_ref_ns = $&bbm_ref_ns"
echo "bbm_release_ns = $&bbm_release_ns"
echo "idd_static_ua = $&idd_static_ua"
.endc
.end
