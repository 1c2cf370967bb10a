Model: offset not cancelled
===========================

With the comparator offset forced to +8 mV and -8 mV, the model bench
(``signoff sim`` of ``python3 -m mbascal.model --calibration weights`` at tt,
2026-12-24) read a DNL of 1.0 LSB and 4 and 5 missing codes. At the nominal
offset (+0.02 mV) the same ramp reads 0.44 LSB and no missing code.

Cause
-----

The sequencer has no calibration engine yet, so OFFSET_IN is not preset
into the LSB array and the offset stays in every word. 8 mV is 5.1 LSB, and
the ramp over ±0.8 V then never reaches the codes at one end. This is the
case of design review R11, seen on the model.

Fix
---

None in the model, which only carries the physics. The calibration engine
holds the LSB array at the state of code -P during tracking and releases it
with the MSB bottoms, which moves TOP by P codes against the offset. The
bench already calibrates each of the three offsets on its own with CAL_EN
high (``--calibration sequencer``).

What is left
------------

The rows dnl and missing_codes stay open until the engine is merged and the
bench runs with the sequencer's calibration at every corner.
