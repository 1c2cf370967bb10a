Offset preset on a comparator mismatch sample
=============================================

We ran ``whole`` on transistors at tt on a mismatch sample with more than
3 mV of offset, to see the preset against the offset on transistors and not
only in the model. The run is ``make offset_crossing`` (2026-12-24,
06:05 to 06:15 UTC, record "Offset preset on comparator mismatch samples").
It adds the row ``function_mismatch`` to the crossings configuration. The row
holds ``whole.error_lsb`` to 2 LSB on two samples of the seed given with
``--seed``, and signoff runs the plain ``whole`` beside them.

Choosing the seed
-----------------

A full run takes about 9.3 minutes of ngspice CPU, so the seeds were screened first
with a copy of the same deck outside the project. The copy stopped after
the first calibration pair (hold-off and two frames, about 110 s of CPU)
and read DEC just before the edges that end cycles 11 to 16 of each frame.
Only the stop time and the saved signals were changed, so every device
should draw the same mismatch as in the full deck, and the full run's P
bears this out below. With b the six decisions read
as a number and c = b - 31.5, the offset is o = (c_A + c_B) / 2 in
LSB-array codes, before rounding and from one pair only.

=============  =====  =====  ======  =============  =====  =====  ======
.option seed   c_A    c_B    o       .option seed   c_A    c_B    o
=============  =====  =====  ======  =============  =====  =====  ======
10001          -13.5  +7.5   -3.0    70002          -11.5  +10.5  -0.5
10002          -12.5  +8.5   -2.0    80001          -11.5  +11.5  0.0
20001          -11.5  +9.5   -1.0    80002          -8.5   +12.5  +2.0
20002          -10.5  +10.5  0.0     90001          -11.5  +10.5  -0.5
30001          -7.5   +13.5  +3.0    90002          -11.5  +9.5   -1.0
30002          -11.5  +10.5  -0.5    100001         -6.5   +15.5  +4.5
40001          -9.5   +12.5  +1.5    100002         -9.5   +12.5  +1.5
40002          -11.5  +10.5  -0.5    110001         -15.5  +6.5   -4.5
50001          -8.5   +13.5  +2.5    110002         -12.5  +8.5   -2.0
50002          -12.5  +9.5   -1.5    120001         -10.5  +11.5  +0.5
60001          -8.5   +13.5  +2.5    120002         -11.5  +10.5  -0.5
60002          -9.5   +12.5  +1.5    130001         -10.5  +11.5  +0.5
70001          -12.5  +9.5   -1.5
=============  =====  =====  ======  =============  =====  =====  ======

Over these 25 samples o has a mean of +0.04 codes and a standard deviation
of 2.0 codes (1.9 mV). This is the offset at TOP that the calibration
sees, so it holds whatever the top reset switches and the arrays add to
the comparator's own. Two samples pass 3 mV. We took
``--seed 10``, whose first sample (``.option seed`` 100001) read +4.5 codes.

What was seen
-------------

- Sample 100001 calibrated to P = +4 (3.7 mV) in 8 conversions. Its
  alpha_out is 1.1855 and its step error 0.17 codes. Every input converted
  within 1 LSB of the ideal code, so the function row holds on this
  sample. The plain run read P = 0 and 1 LSB, and the screen's +4.5 codes
  agree with P once four pairs are averaged and rounded.
- Sample 100002 stopped before the whole deck ran, with
  ``RuntimeError: ngspice failed on comparator_noise``. signoff reports the
  row ``function_mismatch`` as not measured, and ``make offset_crossing``
  exits with an error after writing the record.
- On sample 100001, agree_lsb is 1 and the model's P is -3, against +4 on
  transistors.
- For the negative sign we also ran ``signoff sim benches/crossings.toml
  whole --corner tt --seed 11 -j 3`` (2026-12-24, 06:17 UTC), whose first
  sample read -4.5 codes in the screen. Both samples (110001 and 110002)
  stopped within two minutes on the same error, and we stopped the plain
  run, which repeats the one above. A negative preset has therefore not
  been converted on transistors.

Cause
-----

Both of the last two points come from the model's corner benches, which
``whole --calibrate`` runs before its own deck. They include the header
that signoff hands the command, so under a sample they draw their own
mismatch in a different deck.

- The comparator offset testbench then gives the model a trip point from
  another draw of the comparator (+2.5 mV for seed 100001), so the model's
  P follows an offset unrelated to the transistors'.
- The decision-time check in the comparator noise testbench drives only
  0.1 LSB (0.14 mV) into the comparator. A sampled comparator whose offset
  is larger decides the wrong way, a measure finds no crossing, and ngspice
  prints an error that voids the run. For seed 100001 the same check read
  decisions_wrong = 1 but found a late crossing, so the run went on.

Fix
---

The model's corner benches (``mbascal/model.py``) now run on the corner's
header with the kit's mismatch sections replaced by their nominal ones, so
the model stands for the plain circuit under any sample. ``make
offset_crossing`` was then rerun on the merged tree (2026-12-24, 06:19 to
06:29 UTC, record "Offset preset on comparator mismatch samples"). Both
samples of seed 10 converted:

- Sample 100001: P = +4 (3.7 mV), alpha_out 1.1855, every input within
  1 LSB of the ideal code, agree_lsb 1 against the model without offset.
- Sample 100002: P = +1, every input within 1 LSB.
- ``function_mismatch`` is met with 1 LSB on both samples.

What is left
------------

- A negative preset of several codes (seed 11, about -4 codes in the
  screen) has not been converted on transistors. The logic bench covers
  both signs on the model.
