Calibration: the quarter read
=============================

Each calibration code used to end in a half-code decision, so without noise
w was found only within half a code (design note "Calibration: w on a
half-code grid without noise"). At fast_hot the transistors found w = 27.49
against 26.85 from the loaded array, and read with that alpha the array lost
a code at every MSB transition.

Design
------

A calibration frame needs no MSB decisions, so its step (the LSB16 release
with the MSB1 move) now comes at cycle 6.0. The LSB array decides s5 to s10
at 6.5 to 11.5. At 12.0 the P side's termination unit, on its own size-1
``lsb_driver`` (``xdlpt``, UP_T and DN_T through buf_2), moves half a code
against s10, as a P-side LSB1 would, and s11 is read at 12.5. Each code is
then

    c = 16 s5 + 8 s6 + 4 s7 + 2 s8 + s9 + s10 / 2 + s11 / 4

on the grid 0.25 + 0.5 k, within a quarter code of the residue. The N side's
termination stays at VCM, and input frames keep their eleven decisions and
their timing.

The accumulator grew from 19 to 21 bits. Its high field holds 16 w - 384
(w from 24 to 33 is accepted), the low field twice the code sum plus 519,
and P = floor((2 S + 7) / 16) with ties toward zero. The divider forms
alpha = (2^19 + floor(d / 2)) / d with d = 16 w, correctly rounded. s10 is
held in the UP_T flip-flop and s11 is shifted into the first-code register.

Results
-------

- Logic bench (``signoff sim signoff/mbascal.toml logic``, 2026-12-24, tree
  861083c, noiseless model with an ideal bridge): w from 24 to 32 in 1/16
  code at 0 and ±8 mV, 387 calibrations, the engine's w within 0.2500 code of
  the true w (worst at w = 24.0, 0 mV, where a residue sits on a threshold).
  Read back from ALPHA_OUT the worst is 0.2612 code, because alpha's own
  rounding adds up to w^2 / 65536. The bench requires the engine's w within
  1/4 code and ALPHA_OUT equal to the rounded quotient.
- The planted fault termination_sign (the termination moved with s10) fails
  the bench with 2818 failures.
- ``whole`` with reltol 1e-4 (2026-12-24, tree fdc332e, extracted array,
  other blocks schematic, the comparator before its preamp equaliser):

  ==========  ==========  ==========  ===========  ===========
  Corner      circuit w   engine w    error        model step
  ==========  ==========  ==========  ===========  ===========
  tt          26.822      26.749      0.072 code   0.0002 code
  slow_cold   26.796      26.749      0.046 code   0.0003 code
  fast_hot    26.852      26.749      0.103 code   0.0005 code
  ==========  ==========  ==========  ===========  ===========

  The model's ramp at the transistors' ALPHA_OUT (1.1963) and P (0) gave DNL
  0.437 LSB and no missing code at every corner. The residues gave LSB-array
  weights of 16.016, 7.989, 3.993, 2.001 and 1.001 codes and a termination
  move of 0.500 code at fast_hot.
- The table above takes LSB16 as exactly 16 codes. Since tree 4e351e1
  ``whole`` reads the circuit's w as LSB16's weight from the residues plus
  the step, and ``model_step`` sets it against MSB1 in codes of the model's
  weights, read the same way. The same runs of ``whole`` on 2026-12-24
  (tt in a fresh clone of tree 5dd1563 by ``make``, slow_cold and fast_hot
  by ``signoff sim signoff/mbascal.toml whole --corner C`` on tree
  5fc6a06, extracted array, other blocks schematic, with the equaliser):

  ==========  =======  ==========  ==========  ===========  ==========  ===========
  Corner      LSB16    circuit w   engine w    error        model w     model step
  ==========  =======  ==========  ==========  ===========  ==========  ===========
  tt          16.017   26.839      26.749      0.090 code   26.839      0.0001 code
  slow_cold   16.016   26.812      26.749      0.062 code   26.811      0.0003 code
  fast_hot    16.016   26.868      26.749      0.119 code   26.872      0.0042 code
  ==========  =======  ==========  ==========  ===========  ==========  ===========

  Every row of ``whole`` was met at every corner. ngspice took 1043 s of CPU
  at tt, 999 s at slow_cold and 940 s at fast_hot, beside other runs.

Cost
----

The sequencer grew from 557 cells and 5096 transistors to 619 cells and
5506 transistors (``make rtl`` on tree 398ce5a), twice the 200 transistors
the plan expected: four flip-flops and the wider adder, multiplexers and
decoding. Two restructurings saved nothing.

==================================  =========  ===========  ==========
Run (tt)                            CPU s      timepoints   iterations
==================================  =========  ===========  ==========
whole, half-code engine             461-494    about 30,800 100k-109k
whole, quarter read                 533, 578   31,099       104,390
whole, quarter read, reltol 1e-4    798        53,804       180,700
whole_tt, half-code engine          1038       6,056        28,127
whole_tt, quarter read              1231       6,093        28,343
==================================  =========  ===========  ==========

The half-code rows come from the clean-clone run of tree b119445 (whole at
every corner). The quarter read's whole ran on trees 754f4c7 and 9a318b9,
and with reltol 1e-4 on fdc332e, all ``signoff sim`` runs at tt on
2026-12-24. The quarter read's whole_tt ran
beside another run of whole, so part of its rise is the shared machine;
its iterations rose by 0.8%. slow_cold and fast_hot took 846 s and 791 s
with reltol 1e-4.

reltol 1e-4 is set on the calibrating run alone, because at the default the
few time steps across a strobe move the latch's trip point by up to 0.7 mV,
and the calibration decides residues of a tenth of a code (design note
"Comparator memory").

The clean-clone run of ``.ci/run`` on tree 398ce5a (2026-12-24, with the
comparator's equaliser) ran beside the 200-die Monte Carlo record on six
processes, so its CPU seconds are inflated: ``whole`` took 1484, 1547 and
1470 s at tt, slow_cold and fast_hot (56,591, 57,063 and 55,437 timepoints,
191,877, 198,091 and 186,794 iterations), ``whole_tt`` 1622 s (6216
timepoints, 29,487 iterations), and all of CI 2482 s. Unloaded figures for
that tree were not measured, so ``whole_tt`` is not shown within 20 CPU
minutes (pending whole_tt_runtime).

With the comparator's noise, ``make model_cal`` (tree fdc332e, 200 seeds a
corner) put the 99.7th percentile of the error at 0.249, 0.241 and 0.283
code at tt, slow_cold and fast_hot. fast_hot sat within 0.017 code of the
0.3 code row. Rerun on tree 7328196, with the comparator's equaliser, it
gave 0.249, 0.214 and 0.260 code. The seeds are fixed, and the 99.7th
percentile of 200 of them moved by 0.023 code at fast_hot when the noise
rose from 205.7 to 207.1 uV, so the margin there stays small.
