Model: DNL yield under MIM mismatch
===================================

``make model_mc`` (model with the extracted array, tt, 2026-12-24, record
"MIM mismatch Monte Carlo of the model") gives a DNL yield of 86.0% against
0.7 LSB over 200 dice, with one die missing a code, and an SNDR yield of
100% against 56 dB (worst 56.72 dB). Each die is calibrated by the
sequencer itself with noise on. The first run of the record, with alpha set
from each die's weights instead (CAL_EN low), gave 86.5% and 100% (worst
57.42 dB). The budget expected a DNL failure rate of 3 to 8%.

Cause
-----

- The MSB array's mismatch is not calibrated. With 4 x 4 um units the
  midscale step has a sigma of 0.32 LSB, on top of the 0.44 LSB grid of fine
  levels, so the 0.7 LSB limit holds to about 2 sigma (design review R7).
- The record reads DNL from 8 points a code, so every code width is
  quantised to 1/8 LSB, and the failing dice read 0.75, 0.875 or 1.0 LSB.
  Part of the gap to the budget is this resolution.

Fix
---

None yet. The calibration engine could measure MSB16 and MSB8 with the
same pairs of frames, which is the cheapest way to a higher yield. That is
not built, and it stays in the pending list.

What is left
------------

The DNL yield is recorded and gates nothing, since the specification's rows
judge the extracted array without mismatch. A run with 16 points a code
would take about 70 minutes on two processes.
