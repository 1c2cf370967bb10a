Model: DNL read through noise
=============================

The first model bench took its DNL ramps with the comparator noise and kT/C
on. At tt (``signoff sim`` with ``--calibration weights``, 2026-12-24) it
read 0.750 LSB at the nominal offset, over the specification's 0.7 LSB. The
worst codes held 4 to 6 counts of the 16 that a code gets on average. The
same ramp and parameters with noise off read 0.437 LSB, the grid of fine
levels that the array's own bench predicts.

Cause
-----

At 16 points a code, the noise of about 0.13 LSB rms moves single samples
across each transition. Over 1022 codes the count of some code then falls
three or four standard deviations below its mean, which the histogram reads
as DNL. It is an error of the measurement, not of the transfer curve, and it
would take about 128 points a code, far beyond the bench's five minutes, to
bring it under 0.1 LSB.

Fix
---

The ramps for ``dnl_lsb``, ``missing_codes`` and ``dnl_uncal_lsb`` run with
noise off, which the model allows without a draw. The sine for ``sndr_db``
keeps the noise.

What is left
------------

With noise off, the calibration of the three DNL cases is noiseless too. The
error that noise gives the calibration is covered by the Cp record, which
forces ±0.3 code (``make model_cp``).
