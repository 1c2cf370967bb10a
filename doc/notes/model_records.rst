Model records: calibration error, Cp cases and the Monte Carlo's cost
=====================================================================

The model's records are now judged by rows of their own in
``model/records.toml``, and the first runs on today's engine miss them.
All runs below are the model with the extracted array, on 2026-12-24, at
tree 6f17e67, from a clean clone of that commit.

Calibration error with noise
----------------------------

``make model_cal`` (record "Calibration of the model with noise") runs the
sequencer's own calibration with noise and kT/C on over 200 fixed seeds at
each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 99.7th percentile of the error
     - Lowest error
     - Highest error
   * - tt
     - 0.375 code
     - -0.331 code
     - +0.440 code
   * - slow_cold
     - 0.306 code
     - -0.306 code
     - +0.196 code
   * - fast_hot
     - 0.433 code
     - -0.470 code
     - +0.408 code

Row cal_error (at most 0.3 code) is missed at every corner. The cause is
the half-code read of each calibration code. Without noise the engine
lands on a half-code grid (w = 26.49 against 26.82 at tt, design note
"Calibration: w on a half-code grid without noise"), and with noise the
errors spread from -0.47 to +0.44 code about the array's w. The quarter read of
design review R16 is the fix, and the record is rerun once it is merged.

DNL over Cp at the calibration's own errors
-------------------------------------------

``make model_cp`` now forces the lowest and highest error of the same 200
seeds at tt (-0.331 and +0.440 code) and zero, instead of ±0.3 code. Five of
15 cases miss cp_dnl or cp_missing_codes, every one with Cp of 0.5 Cu or
more, where the fraction of w leaves 0.7 to 0.95. The two cases with missing
codes (7 at Cp = 0.5 Cu and 27 at 1.5 Cu) are both at +0.440 code, an error
that the old ±0.3 code did not reach.

Cost of the Monte Carlo
-----------------------

A die of ``make model_mc`` runs the calibrated sine of 2048 points and one
ramp of 32 points a code (32768 conversions) in Icarus. Its exact and
ideal-bridge conversions are computed from the weights, because two more
Icarus ramps would cost about 118 s a die and take the record to about 100
minutes on six processes. That computation must give the die's own Icarus
ramp code for code before it is used, and it did on every die run so far.
Measured cost:

- one ramp of 32768 conversions in Icarus, 59 s, the sine with its
  calibration 4 s, one calibration alone 0.06 s,
- a whole die over 40 dice on two processes, 55 CPU s on average
  (1140 s of wall time),
- so 200 dice take about 32 minutes on six processes, and the record runs
  six workers by count.

The 40-die trial at tt gave a DNL yield of 77.5% with the die's own
calibration, 80.0% with an exact one, and 97.5% for the ideal bridge with
the same mismatch, with an SNDR yield of 100% (worst 56.72 dB). Every
failing die with an exact calibration fails at code 256 or 512, an MSB16 or
MSB8 transition, which the MSB calibration of design review R7 targets.

What is left
------------

- The 200-die record has not been run with this code.
  ``doc/records/model_mc.rst`` is still the run at 8 points a code from
  tree ae4176c.
- The three records are rerun after the quarter read is merged, with
  ``make -k records`` on a clean tree.
- Trial command: ``signoff sim CONFIG model_mc --corner tt -j 1 --out RUN``
  with a copy of ``model/records.toml`` whose command adds ``--count 40
  --workers 2``.
