weights: weight of every bottom-plate line of one side's array at TOP
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/top_reset.sp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clkc 0 0

* ARRAY AND ITS LOAD
* As in the core: TOP on the comparator input with the other input at VCM,
* both top resets open, and the wire from TOP to the comparator and the reset.
xdac top topl bm4 bm3 bm2 bm1 bm0 bs bl4 bl3 bl2 bl1 bl0 bt 0 cdac
xreset top topl vcm 0 0 top_reset
xcmp vdd 0 vcm top clkc outp outn vbias comparator
xbias vdd 0 vbias bias
xwire top 0 cparasitic c=5f

* TOP and TOPL float once the resets open, so gmin and junction leakage would
* set their operating point (TOPL fell to 0 V at slow_cold). 1 Gohm holds
* both at VCM and is 5000 times the array's impedance at 1 MHz.
rhold_top top vcm 1g
rhold_topl topl vcm 1g

* LINE SOURCES
* Every line sits at VCM and is excited alone.
vbm4 bm4 vcm dc 0 ac 0
vbm3 bm3 vcm dc 0 ac 0
vbm2 bm2 vcm dc 0 ac 0
vbm1 bm1 vcm dc 0 ac 0
vbm0 bm0 vcm dc 0 ac 0
vbs bs vcm dc 0 ac 0
vbl4 bl4 vcm dc 0 ac 0
vbl3 bl3 vcm dc 0 ac 0
vbl2 bl2 vcm dc 0 ac 0
vbl1 bl1 vcm dc 0 ac 0
vbl0 bl0 vcm dc 0 ac 0
vbt bt vcm dc 0 ac 0

* WEIGHTS
* Each weight is the small-signal ratio dv(top)/dv(line) at 1 MHz, an exact
* capacitive ratio without the tolerances that a transient step would need.
* At 1 MHz the open resets and the hold resistors carry under 1e-3 of the
* array's current, and the comparator's input admittance is within 1e-4 of
* its low-frequency value, so its Miller charge counts as the comparator sees
* it after a DAC move.
.control
set numdgt=12
foreach line bm4 bm3 bm2 bm1 bm0 bs bl4 bl3 bl2 bl1 bl0 bt
  alter v$line acmag = 1
  ac lin 1 1meg 1meg
  let gain_$line = mag(v(top))
  print gain_$line
  alter v$line acmag = 0
end
.endc
.end
