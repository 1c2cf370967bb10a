sample_ron: sampling path on-resistance and tracking
.include $ROOT/spice/bootstrap.sp
.include $ROOT/spice/dac_driver.sp
.include $ROOT/spice/lsb_driver.sp
.include $ROOT/spice/sample_done.sp
.include $ROOT/spice/sample_driver.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/spice/top_reset.sp
.options reltol=1e-4

* SUPPLIES
* The test currents flow into references of their own, so the tracking
* side sees clean ones.
vdd vdd 0 {vdd}
vrefp_source refp_source 0 {vref}
vcm_source vcm_source 0 {vcm}
vrefn_source refn_source 0 0
rrefp vrefp refp_source 1
rvcm vcm vcm_source 1
rrefn vrefn refn_source 1
vrefp_test vrefp_test 0 {vref}
vcm_test vcm_test 0 {vcm}
vrefn_test vrefn_test 0 0
vhigh high_in 0 {vdd}
xbuf_high high high_in vdd 0 sg13g2_buf_2

* ON-RESISTANCE
* The input ramps slowly while SAMPLE is high, and each switch carries a test
* current that scales with its size. The switches stay on for 450 ns, three
* times a frame's track, so droop on the bootstrap capacitor is included. A
* second pulse at 0.8 V gives the bootstrap its worst edges for the stress check.
vsample_ron sample_ron_in 0 pwl(0 0 20n 0 20.1n {vdd} 470n {vdd} 470.1n 0 520n 0 520.1n {vdd} 660n {vdd} 660.1n 0)
xbuf_sample_ron sample_ron sample_ron_in vdd 0 sg13g2_buf_2
vramp ramp 0 pwl(0 0 40n 0 440n 0.8)
xboot_ron vdd 0 ramp vg_ron sample_ron bootstrap
xw_vg_ron vg_ron 0 cparasitic c=10f
xdone_ron vdd 0 sample_ron done_ron done_ron_b sample_done
xron16 vdd 0 bot16 ramp vg_ron vrefp_test vcm_test vrefn_test done_ron done_ron_b 0 0 dac_driver size=16
xron8 vdd 0 bot8 ramp vg_ron vrefp_test vcm_test vrefn_test done_ron done_ron_b 0 0 dac_driver size=8
xron4 vdd 0 bot4 ramp vg_ron vrefp_test vcm_test vrefn_test done_ron done_ron_b 0 0 dac_driver size=4
xron2 vdd 0 bot2 ramp vg_ron vrefp_test vcm_test vrefn_test done_ron done_ron_b 0 0 dac_driver size=2
xron1 vdd 0 bot1 ramp vg_ron vrefp_test vcm_test vrefn_test done_ron done_ron_b 0 0 dac_driver size=1
xronsample vdd 0 botsample ramp vg_ron vcm_test done_ron_b sample_driver
* The currents stop before SAMPLE falls, so no plate is charged while it floats.
itest16 0 bot16 pwl(0 0 30n 0 31n 32u 445n 32u 446n 0)
itest8 0 bot8 pwl(0 0 30n 0 31n 16u 445n 16u 446n 0)
itest4 0 bot4 pwl(0 0 30n 0 31n 8u 445n 8u 446n 0)
itest2 0 bot2 pwl(0 0 30n 0 31n 4u 445n 4u 446n 0)
itest1 0 bot1 pwl(0 0 30n 0 31n 2u 445n 2u 446n 0)
itestsample 0 botsample pwl(0 0 30n 0 31n 2u 445n 2u 446n 0)

* The same at the core's SAMPLE edge: buf_2 with the core's wire and the
* other side's bootstrap and sample_done. The copy above rises faster, which
* once cost the bootstrap boost charge, so both are kept.
xbuf_sample_core sample_core sample_ron_in vdd 0 sg13g2_buf_2
xw_sample_core sample_core 0 cparasitic c=25f
xboot_other vdd 0 ramp vg_other sample_core bootstrap
xw_vg_other vg_other 0 cparasitic c=10f
xdone_other vdd 0 sample_core done_other done_other_b sample_done
xboot_core vdd 0 ramp vg_core sample_core bootstrap
xw_vg_core vg_core 0 cparasitic c=10f
xdone_core vdd 0 sample_core done_core done_core_b sample_done
xcore16 vdd 0 core16 ramp vg_core vrefp_test vcm_test vrefn_test done_core done_core_b 0 0 dac_driver size=16
xcore8 vdd 0 core8 ramp vg_core vrefp_test vcm_test vrefn_test done_core done_core_b 0 0 dac_driver size=8
xcore4 vdd 0 core4 ramp vg_core vrefp_test vcm_test vrefn_test done_core done_core_b 0 0 dac_driver size=4
xcore2 vdd 0 core2 ramp vg_core vrefp_test vcm_test vrefn_test done_core done_core_b 0 0 dac_driver size=2
xcore1 vdd 0 core1 ramp vg_core vrefp_test vcm_test vrefn_test done_core done_core_b 0 0 dac_driver size=1
xcoresample vdd 0 coresample ramp vg_core vcm_test done_core_b sample_driver
itestcore16 0 core16 pwl(0 0 30n 0 31n 32u 445n 32u 446n 0)
itestcore8 0 core8 pwl(0 0 30n 0 31n 16u 445n 16u 446n 0)
itestcore4 0 core4 pwl(0 0 30n 0 31n 8u 445n 8u 446n 0)
itestcore2 0 core2 pwl(0 0 30n 0 31n 4u 445n 4u 446n 0)
itestcore1 0 core1 pwl(0 0 30n 0 31n 2u 445n 2u 446n 0)
itestcoresample 0 coresample pwl(0 0 30n 0 31n 2u 445n 2u 446n 0)

* Unit drivers after sampling, one for each reference
xronvcm vdd 0 botvcm vcm_test 0 vrefp_test vcm_test vrefn_test high 0 0 0 dac_driver size=1
xronrefp vdd 0 botrefp vcm_test 0 vrefp_test vcm_test vrefn_test high 0 high 0 dac_driver size=1
xronrefn vdd 0 botrefn vcm_test 0 vrefp_test vcm_test vrefn_test high 0 0 high dac_driver size=1
itestvcm 0 botvcm 2u
itestrefp 0 botrefp 2u
itestrefn 0 botrefn 2u

xreset_ron resettop resettopl vcm_test high 0 top_reset
itesttop 0 resettop 20u
itesttopl 0 resettopl 20u

* TRACKING
* One side with MSB16 preset at VREFN, then at VREFP, before SAMPLE rises.
* A frame is 500 ns and TOPRST falls 140.625 ns after SAMPLE rises.
vin_source in_source 0 0.5
rin in in_source 25
vsample_in sample_in 0 pwl(0 0 20n 0 20.1n {vdd} 176.25n {vdd} 176.35n 0 520n 0 520.1n {vdd} 676.25n {vdd} 676.35n 0)
vtoprst_in toprst_in 0 pwl(0 {vdd} 20n {vdd} 20.1n {vdd} 160.625n {vdd} 160.725n 0 520n 0 520.1n {vdd} 660.625n {vdd} 660.725n 0)
vdn_in dn_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vup_in up_in 0 pwl(0 0 207.5n 0 207.6n {vdd} 520n {vdd} 520.1n 0)
xbuf_sample sample sample_in vdd 0 sg13g2_buf_2
xbuf_toprst toprst toprst_in vdd 0 sg13g2_buf_2
xbuf_dn dn16 dn_in vdd 0 sg13g2_buf_2
xbuf_up up16 up_in vdd 0 sg13g2_buf_2
xboot vdd 0 in vg sample bootstrap
xdac top topl bm4 bm3 bm2 bm1 bm0 bs bl4 bl3 bl2 bl1 bl0 vcm 0 cdac
xreset top topl vcm toprst 0 top_reset
xw_top top 0 cparasitic c=5f
xbias vdd 0 vbias bias
xcmp vdd 0 other top clkc outp outn vbias comparator
xbuf_clkc clkc 0 vdd 0 sg13g2_buf_2
xw_clkc clkc 0 cparasitic c=5f
xbuf_dec dec outp vdd 0 sg13g2_buf_1
xbuf_decn decn outn vdd 0 sg13g2_buf_1
* The comparator's other input sits on an array-sized capacitor that resets
* with TOP, as the other side's array would. CLKC is low, the reset state that
* the core holds through sampling.
xother other 0 cap_cmim w=23u l=23u
xother_l other_l 0 cap_cmim w=4u l=4u
xreset_other other other_l vcm toprst 0 top_reset
xdone vdd 0 sample done done_b sample_done
xm4 vdd 0 bm4 in vg vrefp vcm vrefn done done_b up16 dn16 dac_driver size=16
xm3 vdd 0 bm3 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=8
xm2 vdd 0 bm2 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=4
xm1 vdd 0 bm1 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=2
xm0 vdd 0 bm0 in vg vrefp vcm vrefn done done_b 0 0 dac_driver size=1
xs vdd 0 bs in vg vcm done_b sample_driver
xl4 vdd 0 bl4 vrefp vcm vrefn 0 0 lsb_driver size=16
xl3 vdd 0 bl3 vrefp vcm vrefn 0 0 lsb_driver size=8
xl2 vdd 0 bl2 vrefp vcm vrefn 0 0 lsb_driver size=4
xl1 vdd 0 bl1 vrefp vcm vrefn 0 0 lsb_driver size=2
xl0 vdd 0 bl0 vrefp vcm vrefn 0 0 lsb_driver size=1

.control
tran 0.5n 700n

* ON-RESISTANCE
let ron16 = (v(bot16) - v(ramp)) / 32u
let ron8 = (v(bot8) - v(ramp)) / 16u
let ron4 = (v(bot4) - v(ramp)) / 8u
let ron2 = (v(bot2) - v(ramp)) / 4u
let ron1 = (v(bot1) - v(ramp)) / 2u
let ronsample = (v(botsample) - v(ramp)) / 2u
let ronvcm = (v(botvcm) - v(vcm_test)) / 2u
let ronrefp = (v(botrefp) - v(vrefp_test)) / 2u
let ronrefn = (v(botrefn) - v(vrefn_test)) / 2u
let rontop = (v(resettop) - v(vcm_test)) / 20u
let rontopl = (v(resettopl) - v(vcm_test)) / 20u
meas tran ron_msb16_ohm max ron16 from=40n to=440n
meas tran ron_msb8_ohm max ron8 from=40n to=440n
meas tran ron_msb4_ohm max ron4 from=40n to=440n
meas tran ron_msb2_ohm max ron2 from=40n to=440n
meas tran ron_msb1_ohm max ron1 from=40n to=440n
meas tran ron_sample_unit_ohm max ronsample from=40n to=440n
meas tran ron_vcm_ohm max ronvcm from=40n to=440n
meas tran ron_vrefp_ohm max ronrefp from=40n to=440n
meas tran ron_vrefn_ohm max ronrefn from=40n to=440n
meas tran ron_toprst_top_ohm max rontop from=40n to=440n
meas tran ron_toprst_topl_ohm max rontopl from=40n to=440n

* SAMPLE EDGE
* Boost at the top of the ramp and MSB16's resistance with SAMPLE at the
* core's edge, against the faster edge above.
let roncore16 = (v(core16) - v(ramp)) / 32u
meas tran ron_msb16_core_edge_ohm max roncore16 from=40n to=440n
let level_low = 0.1 * v(vdd)[0]
let level_high = 0.9 * v(vdd)[0]
meas tran sample_rise trig v(sample_ron) val=$&level_low rise=1 targ v(sample_ron) val=$&level_high rise=1
meas tran sample_core_rise trig v(sample_core) val=$&level_low rise=1 targ v(sample_core) val=$&level_high rise=1
let sample_rise_ns = 1e9 * sample_rise
let sample_core_rise_ns = 1e9 * sample_core_rise
echo "sample_rise_ns = $&sample_rise_ns"
echo "sample_core_rise_ns = $&sample_core_rise_ns"
meas tran boost_fast find v(vg_ron) at=439n
meas tran boost_core find v(vg_core) at=439n
meas tran boost_input find v(ramp) at=439n
let boost_mv = 1000 * (boost_fast - boost_input)
let boost_core_edge_mv = 1000 * (boost_core - boost_input)
let boost_edge_mv = abs(boost_core_edge_mv - boost_mv)
echo "boost_mv = $&boost_mv"
echo "boost_core_edge_mv = $&boost_core_edge_mv"
echo "boost_edge_mv = $&boost_edge_mv"

* TRACKING ERROR
* The charge sampled on MSB16 is set by its bottom-to-top voltage when TOPRST opens.
meas tran from_low_bottom find v(bm4) at=160.625n
meas tran from_low_top find v(top) at=160.625n
meas tran from_high_bottom find v(bm4) at=660.625n
meas tran from_high_top find v(top) at=660.625n
let ideal = 0.5 - v(vcm_source)[0]
let error_low = abs(from_low_bottom - from_low_top - ideal)
let error_high = abs(from_high_bottom - from_high_top - ideal)
let track_err_mv = 1000 * error_low
if error_high > error_low
  let track_err_mv = 1000 * error_high
end
echo "track_err_mv = $&track_err_mv"

* BOOTSTRAP STRESS
* Worst voltage between drain, gate and source of every bootstrap device on a
* boosted node, and of the tracking MSB16 sample switch, whose plate starts at
* a reference. Gate-to-bulk is the peak of VG.
let top = v(xboot_ron.top)
let bottom = v(xboot_ron.bottom)
let gate_on = v(xboot_ron.gate_on)
let cascode = v(xboot_ron.cascode)
let pull = v(xboot_ron.pull)
let hold = v(xboot_ron.hold)
let gate = v(vg_ron)
let input = v(ramp)
let supply = v(vdd)
let sample = v(sample_ron)
let early_b = v(xboot_ron.early_b)
let pair01 = vecmax(abs(bottom - hold))
let pair02 = vecmax(abs(hold))
let pair03 = vecmax(abs(bottom))
let pair04 = vecmax(abs(supply - gate))
let pair05 = vecmax(abs(gate - top))
let pair06 = vecmax(abs(supply - top))
let pair07 = vecmax(abs(gate_on - gate))
let pair08 = vecmax(abs(gate_on - top))
let pair09 = vecmax(abs(input - gate))
let pair10 = vecmax(abs(gate - bottom))
let pair11 = vecmax(abs(input - bottom))
let pair12 = vecmax(abs(gate_on - bottom))
let pair13 = vecmax(abs(gate_on - sample))
let pair14 = vecmax(abs(sample - bottom))
let pair15 = vecmax(abs(supply - cascode))
let pair16 = vecmax(abs(gate - cascode))
let pair17 = vecmax(abs(cascode - pull))
let pair18 = vecmax(abs(pull))
let pair19 = vecmax(abs(cascode))
let pair20 = vecmax(abs(v(vg) - v(bm4)))
let pair21 = vecmax(abs(v(in) - v(bm4)))
let pair22 = vecmax(abs(v(vg) - v(in)))
let pair23 = vecmax(abs(supply - gate_on))
let pair24 = vecmax(abs(gate_on - early_b))
let pair25 = vecmax(abs(supply - early_b))
let stress_v = 0
foreach name pair01 pair02 pair03 pair04 pair05 pair06 pair07 pair08 pair09 pair10 pair11 pair12 pair13 pair14 pair15 pair16 pair17 pair18 pair19 pair20 pair21 pair22 pair23 pair24 pair25
  if $name > stress_v
    let stress_v = $name
  end
end
echo "stress_v = $&stress_v"
let vg_peak_v = vecmax(gate)
echo "vg_peak_v = $&vg_peak_v"

* GATE OXIDE OF THE SAMPLE SWITCHES
* Where VG is above the lower of the input and the plate by more than the
* kit's highest threshold (0.55 V), the channel is inverted and the oxide
* sees VG against that terminal. Elsewhere the whole gate to bulk voltage is
* counted.
let gate_oxide_v = 0
foreach plate bot16 bot8 bot4 bot2 bot1 botsample
  let low = v(ramp) - (v(ramp) - v($plate)) * (v($plate) lt v(ramp))
  let inverted = (v(vg_ron) - low) gt 0.55
  let oxide = vecmax(inverted * (v(vg_ron) - low) + (1 - inverted) * v(vg_ron))
  if oxide > gate_oxide_v
    let gate_oxide_v = oxide
  end
end
foreach plate core16 core8 core4 core2 core1 coresample
  let low = v(ramp) - (v(ramp) - v($plate)) * (v($plate) lt v(ramp))
  let inverted = (v(vg_core) - low) gt 0.55
  let oxide = vecmax(inverted * (v(vg_core) - low) + (1 - inverted) * v(vg_core))
  if oxide > gate_oxide_v
    let gate_oxide_v = oxide
  end
end
foreach plate bm4 bm3 bm2 bm1 bm0 bs
  let low = v(in) - (v(in) - v($plate)) * (v($plate) lt v(in))
  let inverted = (v(vg) - low) gt 0.55
  let oxide = vecmax(inverted * (v(vg) - low) + (1 - inverted) * v(vg))
  if oxide > gate_oxide_v
    let gate_oxide_v = oxide
  end
end
echo "gate_oxide_v = $&gate_oxide_v"
rusage all
.endc
.end
