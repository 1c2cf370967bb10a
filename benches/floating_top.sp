comparator kickback and memory on floating top plates

* Both TOP nodes are reset to VCM and then fed only through their arrays, as in the core. The comparator input
* is x = V(TOPN) - V(TOPP), which is positive when the comparator decides 1 (OUTP high). Every trip point and
* kickback is given in x: the differential voltage at TOP that the array puts there, before the comparator's
* own kickback. One output LSB in x is a 256th of the MSB16 step with both sides moving (about 1.4 mV).
*
* Kickback: for a decision of sign s on a one-code residue, d(s) is the change of x from 0.1 ns before that
* strobe to 0.1 ns before the next, with no DAC move between. kickback_lsb is |d(+1) - d(-1)| / 2 in output
* LSB, the part that follows the decision. The common part is printed as kick_common_uv.
*
* Memory: a case runs three cycles. The first decides a residue of the opposite sign (LSB16, or LSB1 when
* LSB16 sets the previous input), the second the previous input, and at the third rising edge the previous
* input is taken back while the P side's termination unit moves from VCM to the trial source. The trip point is
* read in x, since TOP floats: whatever the previous decision left on TOP is part of the memory, so the trial
* residue is the bench source's voltage times the termination unit's weight at TOP, measured here, not the
* voltage found on TOP. The memory is half the difference of the trip points after a negative and a positive
* previous decision, positive when the comparator keeps the previous sign, as in comparator_memory.

.param period=31.25n prevsign=1 prevsize=1 kick=0 scale=0 trial=0
.param first=8n t0=3n t1={first+period/2} t2={first+1.5*period} tend=1u
.options reltol=1e-4

* LINE TIMING
* Each group moves by the sign of x it produces: a positive line lowers TOPP and raises TOPN.
.param memory={1 - kick - scale}
.param full_pos={vdd*(scale + memory*(prevsize == 32)*(prevsign > 0))}
.param full_neg={vdd*memory*(prevsize == 32)*(prevsign < 0)}
.param full_off={scale ? tend : t2}
.param l16_prev={memory*(prevsize == 16)}
.param l16_opp={memory*(prevsize != 16)}
.param l16_on={l16_prev ? t1 : t0}
.param l16_off={l16_prev ? t2 : t1}
.param l16_pos={vdd*((l16_prev*(prevsign > 0)) + (l16_opp*(prevsign < 0)))}
.param l16_neg={vdd*((l16_prev*(prevsign < 0)) + (l16_opp*(prevsign > 0)))}
.param l1_prev={memory*(prevsize == 1) + kick}
.param l1_opp={memory*(prevsize == 16)}
.param l1_on={kick ? t0 : (l1_prev ? t1 : t0)}
.param l1_off={kick ? tend : (l1_prev ? t2 : t1)}
.param l1_pos={vdd*((l1_prev*(prevsign > 0)) + (l1_opp*(prevsign < 0)))}
.param l1_neg={vdd*((l1_prev*(prevsign < 0)) + (l1_opp*(prevsign > 0)))}
.param trial_on={scale ? t0 : t2}
.param trial_level={vdd*(1 - kick)}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdd_buffers vdd_buffers 0 {vdd}
vrefp_source refp_source 0 {vref}
vcm_source vcm_source 0 {vcm}
vrefn_source refn_source 0 0
rrefp vrefp refp_source 1
rvcm vcm vcm_source 1
rrefn vrefn refn_source 1

* TRIAL SOURCE
* Below VCM by trial, through the termination unit's VREFN switch, so a positive trial raises x.
vtrial_source trial_source 0 {vcm - trial}
rtrial trial_ref trial_source 1

* CLOCK
* The inverter stands for the sequencer's gate of CLKC: the DAC moves at rising CLK edges and the comparator
* strobes as CLKC rises, half a cycle later. CLK starts high, so the latch starts in reset, and its first half
* cycle is cut to 8 ns to shorten each run.
vclk clk 0 pulse({vdd} 0 {first} 100p 100p {period/2-100p} {period})
xclkgate clkcq clk vdd_buffers 0 sg13g2_inv_1
xbuf_clkc clkc clkcq vdd_buffers 0 sg13g2_buf_2
xw_clkc clkc 0 cparasitic c=5f

* CONTROL
vtoprst_in toprst_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vpos_full_in pos_full_in 0 pwl(0 0 {t1} 0 {t1+0.1n} {full_pos} {full_off} {full_pos} {full_off+0.1n} 0)
vneg_full_in neg_full_in 0 pwl(0 0 {t1} 0 {t1+0.1n} {full_neg} {full_off} {full_neg} {full_off+0.1n} 0)
vpos_l16_in pos_l16_in 0 pwl(0 0 {l16_on} 0 {l16_on+0.1n} {l16_pos} {l16_off} {l16_pos} {l16_off+0.1n} 0)
vneg_l16_in neg_l16_in 0 pwl(0 0 {l16_on} 0 {l16_on+0.1n} {l16_neg} {l16_off} {l16_neg} {l16_off+0.1n} 0)
vpos_l1_in pos_l1_in 0 pwl(0 0 {l1_on} 0 {l1_on+0.1n} {l1_pos} {l1_off} {l1_pos} {l1_off+0.1n} 0)
vneg_l1_in neg_l1_in 0 pwl(0 0 {l1_on} 0 {l1_on+0.1n} {l1_neg} {l1_off} {l1_neg} {l1_off+0.1n} 0)
vtrial_in trial_in 0 pwl(0 0 {trial_on} 0 {trial_on+0.1n} {trial_level})
xbuf_toprst toprst toprst_in vdd_buffers 0 sg13g2_buf_2
xbuf_pos_full pos_full pos_full_in vdd_buffers 0 sg13g2_buf_2
xbuf_neg_full neg_full neg_full_in vdd_buffers 0 sg13g2_buf_2
xbuf_pos_l16 pos_l16 pos_l16_in vdd_buffers 0 sg13g2_buf_2
xbuf_neg_l16 neg_l16 neg_l16_in vdd_buffers 0 sg13g2_buf_2
xbuf_pos_l1 pos_l1 pos_l1_in vdd_buffers 0 sg13g2_buf_2
xbuf_neg_l1 neg_l1 neg_l1_in vdd_buffers 0 sg13g2_buf_2
xbuf_trial trial trial_in vdd_buffers 0 sg13g2_buf_2

* P SIDE
* The whole MSB array moves as one full-scale group on a driver sized for 32 units. The sampling unit and the
* LSB array's untouched plates sit at VCM, where the core leaves them after sampling.
xrstp topp toplp vcm toprst 0 top_reset
xdacp topp toplp bmp bmp bmp bmp bmp vcm bl16p vcm vcm vcm bl1p btp 0 cdac
xw_topp topp 0 cparasitic c=5f
xdonep vdd 0 0 donep donep_b sample_done
xfullp vdd 0 bmp vcm 0 vrefp vcm vrefn donep donep_b neg_full pos_full dac_driver size=32
xl16p vdd 0 bl16p vrefp vcm vrefn neg_l16 pos_l16 lsb_driver size=16
xl1p vdd 0 bl1p vrefp vcm vrefn neg_l1 pos_l1 lsb_driver size=1
xtermp vdd 0 btp vrefp vcm trial_ref 0 trial lsb_driver size=1

* N SIDE
xrstn topn topln vcm toprst 0 top_reset
xdacn topn topln bmn bmn bmn bmn bmn vcm bl16n vcm vcm vcm bl1n vcm 0 cdac
xw_topn topn 0 cparasitic c=5f
xdonen vdd 0 0 donen donen_b sample_done
xfulln vdd 0 bmn vcm 0 vrefp vcm vrefn donen donen_b pos_full neg_full dac_driver size=32
xl16n vdd 0 bl16n vrefp vcm vrefn pos_l16 neg_l16 lsb_driver size=16
xl1n vdd 0 bl1n vrefp vcm vrefn pos_l1 neg_l1 lsb_driver size=1

* COMPARATOR
xbias vdd 0 vbias bias
xw_vbias vbias 0 cparasitic c=5f
xcmp vdd 0 topn topp clkc outp outn vbias comparator
xloadp loadp outp vdd_buffers 0 sg13g2_buf_1
xloadn loadn outn vdd_buffers 0 sg13g2_buf_1
xw_outp outp 0 cparasitic c=5f
xw_outn outn 0 cparasitic c=5f

.control
set found = 1

* SCALE
* The termination unit's weight at TOP, from the trial source moved by 0.1 V in the first cycle, and one output
* LSB, from the full-scale group's 31 units moved in the second.
alterparam scale = 1
alterparam kick = 0
alterparam trial = 0.1
reset
save v(topp) v(topn)
tran 1n 39.5n
let x = v(topn) - v(topp)
meas tran x_start find x at=2.9n
meas tran x_trial find x at=7.9n
meas tran x_full find x at=39.15n
let weight = (x_trial - x_start)/0.1
let lsb = abs(x_full - x_trial)/(31*16)
set weightv = "$&weight"
set lsbv = "$&lsb"
let termination_uv_per_mv = weight*1e3
let lsb_uv = lsb*1e6
echo "termination_uv_per_mv = $&termination_uv_per_mv"
echo "lsb_top_uv = $&lsb_uv"
destroy all

* KICKBACK
* The equaliser's pulse after the rising CLK edge, and the delay capacitor's charge over its rise, come from
* the same runs.
alterparam scale = 0
alterparam kick = 1
alterparam trial = 0
foreach sign 1 -1
  alterparam prevsign = $sign
  reset
  save v(topp) v(topn) v(outp) v(outn) v(xcmp.eq) v(xcmp.clkd_b) @n.xcmp.xdelc.nsg13_lv_nmos[cgg] v(vdd)
  tran 1n 39.5n
  let x = v(topn) - v(topp)
  let outdiff = v(outp) - v(outn)
  meas tran before_first find x at=7.9n
  meas tran before_second find x at=39.15n
  meas tran decision find outdiff at=23.1n
  if decision*$sign le 0
    set found = 0
  end
  let half = v(vdd)[0]/2
  set halfv = "$&half"
  meas tran eq_rise when v(xcmp.eq)=$halfv rise=1 from=23.5n
  meas tran eq_fall when v(xcmp.eq)=$halfv fall=1 from=23.5n
  let eq_ns = (eq_fall - eq_rise)*1e9
  set eqv = "$&eq_ns"
  let charging = @n.xcmp.xdelc.nsg13_lv_nmos[cgg]*deriv(v(xcmp.clkd_b))
  meas tran charge integ charging from=23.5n to=28.5n
  meas tran swing_low find v(xcmp.clkd_b) at=23.5n
  meas tran swing_high find v(xcmp.clkd_b) at=28.5n
  let delay_cap = charge/(swing_high - swing_low)*1e15
  set delaycapv = "$&delay_cap"
  let change = before_second - before_first
  if $sign = 1
    let kickpositive = change
    set kickpositivev = "$&kickpositive"
  else
    let kicknegative = change
    set kicknegativev = "$&kicknegative"
  end
  destroy all
end
let kickback_lsb = abs($kickpositivev - $kicknegativev)/2/$lsbv
let kick_common_uv = ($kickpositivev + $kicknegativev)/2*1e6
let kick_positive_uv = $kickpositivev*1e6
let kick_negative_uv = $kicknegativev*1e6
echo "kick_positive_uv = $&kick_positive_uv"
echo "kick_negative_uv = $&kick_negative_uv"
echo "kick_common_uv = $&kick_common_uv"
echo "kickback_lsb = $&kickback_lsb"
echo "eq_pulse_ns = $eqv"
echo "delay_cap_ff = $delaycapv"

* TRIP POINTS
* Each search bisects +-120 uV in x in 8 steps, to 0.94 uV, with the trial source set through the measured weight.
* reltol 1e-4 keeps the regeneration from being taken in a few steps (tool notes).
alterparam kick = 0
set worst = 0
foreach size 1 16 32
  foreach sign 1 -1
    set low = -120e-6
    set high = 120e-6
    repeat 8
      let middle = ($low + $high)/2
      set middlev = "$&middle"
      let source = middle/$weightv
      set sourcev = "$&source"
      alterparam prevsize = $size
      alterparam prevsign = $sign
      alterparam trial = $sourcev
      reset
      save v(outp) v(outn)
      tran 1n 74.5n
      let outdiff = v(outp) - v(outn)
      meas tran previousdecision find outdiff at=54.375n
      meas tran decision find outdiff at=74.5n
      if previousdecision*$sign le 0
        set found = 0
      end
      if decision > 0
        set high = $middlev
      else
        set low = $middlev
      end
      destroy all
    end
    let trip = ($low + $high)/2
    if abs(trip) gt 119e-6
      set found = 0
    end
    if $sign = 1
      let trippositive = trip
      set trippositivev = "$&trippositive"
    else
      let tripnegative = trip
      set tripnegativev = "$&tripnegative"
    end
  end
  let memory = ($tripnegativev - $trippositivev)/2*1e6
  let afterpositive = $trippositivev*1e6
  let afternegative = $tripnegativev*1e6
  if $size = 1
    echo "trip_after_positive_code_uv = $&afterpositive"
    echo "trip_after_negative_code_uv = $&afternegative"
    echo "memory_code_uv = $&memory"
  end
  if $size = 16
    echo "trip_after_positive_sixteen_uv = $&afterpositive"
    echo "trip_after_negative_sixteen_uv = $&afternegative"
    echo "memory_sixteen_uv = $&memory"
  end
  if $size = 32
    echo "trip_after_positive_full_uv = $&afterpositive"
    echo "trip_after_negative_full_uv = $&afternegative"
    echo "memory_full_uv = $&memory"
  end
  if abs(memory) > $worst
    let worstnow = abs(memory)
    set worst = "$&worstnow"
  end
end

if $found = 0
  echo "floating_top: a decision was wrong or a trip point lies outside +-120 uV, no figure"
else
  echo "memory_floating_uv = $worst"
end
rusage all
.endc
.end
