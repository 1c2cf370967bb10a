comparator noise, gain, tail margin and decision time

* ngspice has no periodic noise analysis, so noise_uv is an estimate from .noise. The preamplifier's output
* noise is integrated from 100 Hz up to the equivalent noise bandwidth 1/(2*Tint) of the latch's integration
* window and divided by the preamplifier gain. The latch's own noise at balance, referred to its input over the
* same band, is divided by the same gain and added in power.

.param period=31.25n small={0.1*1.5625m/1.1} large=0.4

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Xbias vdd 0 vbias bias

* INPUT
* Each input is a TOP node with its 0.8 pF array, fed through 500 Ohm from an ideal differential source.
Vcm cm 0 {vcm}
Vdiff diff 0 dc 0 ac 1 pwl(0 {-large} {period} {-large} {period+0.5n} {small} {2*period} {small}
+ {2*period+0.5n} {large} {3*period} {large} {3*period+0.5n} {-small})
Esrcp srcp cm diff 0 0.5
Esrcn srcn cm diff 0 -0.5
Rsrcp srcp topp 500 noisy=0
Rsrcn srcn topn 500 noisy=0
XTOPP topp 0 cap_cmim w=23u l=23u
XTOPN topn 0 cap_cmim w=23u l=23u
Vsensep topp inp 0
Vsensen topn inn 0

* CLOCK
Vclk clkin 0 pulse(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})
Xclkbuf clkc clkin vdd 0 sg13g2_buf_2

* COMPARATOR
Xdut vddc 0 inp inn clkc outp outn vbias comparator
Xloadp loadp outp vdd 0 sg13g2_buf_1
Xloadn loadn outn vdd 0 sg13g2_buf_1
XCwirep outp 0 cparasitic c=5f ; estimated wire load
XCwiren outn 0 cparasitic c=5f ; estimated wire load

* LATCH AT BALANCE
* A StrongARM with its tail fully on settles with the input pair in triode, which is not where it decides.
* The copy below is held in its integrating state instead: outputs reset, middle nodes free, and the tail
* carrying the mean current it draws over the integration window in the transient.
Vlatchcm latchcm 0 0.3
Vlatchdiff latchdiff 0 dc 0 ac 1
Elatchp latchp latchcm latchdiff 0 0.5
Elatchn latchn latchcm latchdiff 0 -0.5
Xenable enable enable vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ienable enable 0 20u
Xlatch vdd 0 latchp latchn enable 0 vdd latchoutp latchoutn comparator_latch

.control

* OPERATING POINT
op
let half = v(vdd)/2
let quarter = v(vdd)/4
let tail_margin_mv = (v(vddc) - v(xdut.tail) - abs(@n.xdut.xtail.nsg13_lv_pmos[vdss]))*1e3
echo "tail_margin_mv = $&tail_margin_mv"
set halfv = "$&half"
set quarterv = "$&quarter"
set preampcm = "$&v(xdut.amp_p)"

* HIGH COMMON MODE
* TOP's common mode moves against the input's, and 50 mV more lifts the tail node by about as much.
let cmnominal = v(cm)
let cmhigh = v(cm) + 0.05
set cmnominalv = "$&cmnominal"
alter vcm dc = $&cmhigh
op
let tail_margin_high_mv = (v(vddc) - v(xdut.tail) - abs(@n.xdut.xtail.nsg13_lv_pmos[vdss]))*1e3
echo "tail_margin_high_mv = $&tail_margin_high_mv"
alter vcm dc = $cmnominalv

* DECISIONS
* Each small input follows a large one of the opposite sign, so decide_ns includes overdrive recovery.
tran 10p 125n
let clkpos = -1
let outpos = -1
let clkneg = -1
let outneg = -1
let integrated = -1
meas tran clkpos when v(clkc)=$halfv rise=2
meas tran outpos when v(outp)=$halfv rise=1 td=40n
meas tran clkneg when v(clkc)=$halfv rise=4
meas tran outneg when v(outn)=$halfv rise=1 td=95n
meas tran integrated when v(xdut.lat_p)=$quarterv rise=1 td=40n
meas tran first find v(outp) at=30n
meas tran second find v(outp) at=61n
meas tran third find v(outp) at=92n
meas tran fourth find v(outp) at=124n
let wrong = (first gt $halfv) + (second lt $halfv) + (third lt $halfv) + (fourth gt $halfv)
echo "decisions_wrong = $&wrong"
let found = (clkpos gt 0)*(outpos gt 0)*(clkneg gt 0)*(outneg gt 0)*(wrong eq 0)
if found > 0
  let decide_ns = (outpos - clkpos)*1e9
  let decide_neg = (outneg - clkneg)*1e9
  if decide_neg > decide_ns
    let decide_ns = decide_neg
  end
  echo "decide_ns = $&decide_ns"
end

let window = integrated - clkpos
let quietstart = clkpos - 5n
let quietstop = clkpos - 0.5n
meas tran quiet avg i(vddc) from=$&quietstart to=$&quietstop
meas tran busy avg i(vddc) from=$&clkpos to=$&integrated
let integrating = quiet - busy
meas tran cycles avg i(vddc) from=31.25n to=125n
* The preamplifier current is read in the reset phase, since the SR latch sits metastable at the DC point.
let preamp_ua = -quiet*1e6
let latch_ua = (quiet - cycles)*1e6*22e6*31.25e-9
echo "preamp_ua = $&preamp_ua"
let window_ps = window*1e12
echo "window_ps = $&window_ps"
echo "latch_ua = $&latch_ua"
set windowv = "$&window"
set integratingv = "$&integrating"

* INPUT CAPACITANCE
ac lin 1 1meg 1meg
let input_cap_ff = imag(i(vsensep))/(2*pi*1e6*0.5)*1e15
echo "input_cap_ff = $&input_cap_ff"

* PREAMPLIFIER NOISE
destroy all
noise v(xdut.amp_p,xdut.amp_n) vdiff dec 20 100 100g
setplot noise1
let preamp_gain = onoise_spectrum[0]/inoise_spectrum[0]
let step = frequency*(10^(1/20)-1)
let band = frequency le 1/(2*$windowv)
let power = onoise_spectrum^2*step*band
let preamp_noise = sqrt(mean(power)*length(power))/preamp_gain
let preamp_noise_uv = preamp_noise*1e6
echo "preamp_gain = $&preamp_gain"
echo "preamp_noise_uv = $&preamp_noise_uv"
set gainv = "$&preamp_gain"
set preampn = "$&preamp_noise"

* LATCH NOISE
destroy all
alter vlatchcm dc = $preampcm
alter ienable dc = $integratingv
noise v(xlatch.mid_p,xlatch.mid_n) vlatchdiff dec 20 100 100g
setplot noise1
let step = frequency*(10^(1/20)-1)
let band = frequency le 1/(2*$windowv)
let power = inoise_spectrum^2*step*band
let latch_noise = sqrt(mean(power)*length(power))/$gainv
let latch_noise_uv = latch_noise*1e6
echo "latch_noise_uv = $&latch_noise_uv"
let noise_uv = sqrt(latch_noise^2 + $preampn^2)*1e6
echo "noise_uv = $&noise_uv"

.endc
.end
