Calibration: w on a half-code grid without noise
================================================

``signoff sim signoff/mbascal.toml logic --corner tt`` (2026-12-24, the
real-number model with an ideal bridge from its capacitances, noise and
kT/C off) calibrated to these values of w, read as 32768 / ALPHA_OUT:

========  ========  =======  ==========  =============
Cp (Cu)   offset    true w   ALPHA_OUT   w read
========  ========  =======  ==========  =============
0         0         26.807   1237        26.490 (-0.32)
0         ±8 mV     26.807   1214        26.992 (+0.19)
6.4       0         31.968   1040        31.508 (-0.46)
6.4       ±8 mV     31.968   1024        32.000 (+0.03)
========  ========  =======  ==========  =============

Design review R1 asks for w within 1/8 code. Four of the six cases miss it.

Cause
-----

Each calibration code is one SAR search with a final half-code decision, so
it sits on the half-code grid with an error below half a code. Without
noise all four pairs repeat the same two codes, and the average gains
nothing. w = 16 + (c_B - c_A) / 2 then carries an error of up to half a
code, and which way it falls depends on o, as the table shows. With the
comparator's noise the codes dither and four pairs average the error down,
which is what the 1/8 code of R1 relies on.

Fix
---

None in the logic bench, which checks the noiseless bound of half a code
plus ALPHA_OUT's rounding and passes. The engine itself is unchanged.

What is left
------------

An error of 0.46 code in w is 1.4% on the LSB array's gain, about 0.2 LSB
at the MSB transitions. Whether the comparator noise at each corner dithers
the codes enough for 1/8 code is not shown by this bench. The Cp record
(forced ±0.3 code) and the ``whole`` bench's alpha_step row bear on it.

The engine now reads each code to a quarter code, which bounds the
noiseless error at 1/4 code (design note "Calibration: the quarter read").
