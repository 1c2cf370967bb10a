Model: lsb_weight read the calibrated alpha
===========================================

The planted fault ca_textbook (Ca drawn at the textbook 32/31 Cu in the
array and its schematic) must fail the project's own row ``lsb_weight``,
which holds alpha at 1.0 or more.

What was seen
-------------

The clean-clone run of ``.ci/run`` on 2026-12-24 (tree bc1f889) failed its
faults check with ``no item of spec:lsb_weight went from pass to fail``.
In the fault's run the model's array read w = 32.10 at every corner
(alpha 0.997), but its calibration, with the comparator's noise on, found
w = 31.75 and alpha 1.0078, and the row judged that figure.

Cause
-----

The row read the alpha that the model's calibration found. That figure
carries the calibration's own error, here 0.35 code low, which is as large
as the fault's step past w = 32. The LSB array's weight is a property of
the array as the core loads it, not of one calibration.

Fix
---

The model bench also prints ``alpha_array``, 32 / w of the array from the
same weights that the model converts with, and ``lsb_weight`` judges that
figure. The calibrated alpha and w are still printed. The same fault read
alpha_array = 0.997 at all three corners, against 1.193 to 1.194 on the
drawn array.

What is left
------------

The calibration's error with noise on was 0.35 code at w = 32.1, against
0.07 code at w = 26.8 (model bench, tt). It stays in the pending item on
the calibration's resolution.
