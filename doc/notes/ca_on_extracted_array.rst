Ca on the first extracted array
===============================

The first drawing kept the schematic's Ca of 4.47 x 4.47 um and joined the
top plates by straps down each column. ``signoff sim signoff/cdac.toml
weights --corner tt`` on its extraction gave w = 25.708, a fractional part of
0.708 and a DNL after calibration of 0.906 LSB, against the specification's
0.7 LSB. The worst case was a calibrated w of 26.0, 0.29 code above the
measured one, where the transition codes at the MSB steps opened to 1.9 LSB.

Cause
-----

- The drawn wiring adds 1.2 to 2.3 fF between TOP and TOPL (the strap over
  Ca's bottom-plate margin), in parallel with Ca, so w fell by about one code
  from its schematic value of 26.79.
- The fractional part of w then sat at the edge of its window, where a
  calibration error of 0.3 code moves every MSB transition code past 1.7 LSB.

Fix
---

Ca is sized on the extracted array, in the layout script and the schematic
alike, now 4.48 x 4.48 um with row straps. w is 26.795 to 26.853 over the
three corners and the DNL 0.422 LSB (``signoff run signoff/cdac.toml``,
2026-12-24, extracted layout). The rows ``w_fraction`` and ``w_limit`` hold
the placement at every corner. Any change of the drawn array that moves the
wiring between TOP and TOPL, or on TOPL, needs Ca checked again with the
``weights`` bench.
