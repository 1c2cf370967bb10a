comparator memory of its previous decision

* The memory is half the difference of the trip points after a negative and after a positive previous decision.
* It is positive when the comparator keeps the previous decision's sign. Each case runs three cycles: the
* opposite of the previous input, the previous input, then the input under test, which changes at the rising
* CLK edge and is strobed at the falling one, as the DAC and CLKC do in the core.
* One LSB-array code is 0.83 mV at TOP (MSB1's 22.3 mV step over w = 26.85, with the core's loads on TOP),
* and a full-scale residue puts 0.4 V on TOP.

.param period=31.25n previous=0.83m trial=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbias bias

* INPUT
* Each input is a TOP node with its 0.8 pF array, fed through 500 Ohm from an ideal differential source.
Vcm cm 0 {vcm}
Vdiff diff 0 pwl(0 {-previous} {period} {-previous} {period+0.5n} {previous} {2*period} {previous}
+ {2*period+0.5n} {trial})
Esrcp srcp cm diff 0 0.5
Esrcn srcn cm diff 0 -0.5
Rsrcp srcp inp 500
Rsrcn srcn inn 500
XTOPP inp 0 cap_cmim w=23u l=23u
XTOPN inn 0 cap_cmim w=23u l=23u

* CLOCK
* CLK rises at the start of each cycle. The inverter stands for the sequencer's gate of CLKC, and the buffer
* and wire are the core's own.
Vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkgate clkcq clk vdd 0 sg13g2_inv_1
Xclkbuf clkc clkcq vdd 0 sg13g2_buf_2
XCwireclkc clkc 0 cparasitic c=5f ; estimated wire load

* COMPARATOR
Xdut vdd 0 inp inn clkc outp outn vbias comparator
Xloadp loadp outp vdd 0 sg13g2_buf_1
Xloadn loadn outn vdd 0 sg13g2_buf_1
XCwirep outp 0 cparasitic c=5f ; estimated wire load
XCwiren outn 0 cparasitic c=5f ; estimated wire load

.control

* TRIP POINTS
* Each search bisects +-1 mV in 11 steps to under 1 uV. The 20 ps step limit matters: with the default
* 1 ns the regeneration is taken in a few steps and the trip point moves by tens to hundreds of uV.
set worst = 0
set found = 1
foreach size 1 2
  if $size = 1
    set magnitude = 0.83m
  else
    set magnitude = 0.4
  end
  foreach sign 1 -1
    set low = -1m
    set high = 1m
    repeat 11
      let middle = ($low + $high)/2
      set middlev = "$&middle"
      let amplitude = $sign*$magnitude
      set amplitudev = "$&amplitude"
      alterparam previous = $amplitudev
      alterparam trial = $middlev
      reset
      save v(outp) v(outn)
      tran 20p 92n
      let outdiff = v(outp) - v(outn)
      meas tran previousdecision find outdiff at=61n
      meas tran decision find outdiff at=92n
      let previousright = (previousdecision*$sign gt 0)
      if previousright eq 0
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
    let edge = (abs(trip) gt 0.999m)
    if edge > 0
      set found = 0
    end
    if $sign eq 1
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
  else
    echo "trip_after_positive_large_uv = $&afterpositive"
    echo "trip_after_negative_large_uv = $&afternegative"
    echo "memory_large_uv = $&memory"
  end
  if abs(memory) > $worst
    let worstnow = abs(memory)
    set worst = "$&worstnow"
  end
end

if $found = 0
  echo "comparator_memory: a previous decision was wrong or a trip point lies outside +-1 mV, no figure"
else
  echo "memory_uv = $worst"
end

.endc
.end
