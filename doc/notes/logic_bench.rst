Logic bench
===========

The ``logic`` bench runs the unmodified sequencer RTL inside the
real-number model (``model/mbascal_model.sv``) in Icarus and checks every
output it reads against an expectation that the testbench works out from
the model's weights. It prints ``failures`` (row logic_bench) next to the
reset test's ``unknown_outputs`` (row logic_reset), which runs as before.

Setup
-----

``benches/logic.py`` builds one side's bridge in units of Cu (24.6 fF) as a
small netlist and solves it with ``bridge()`` through the model's
``array()``. Both sides get the same array, so the run has no mismatch.

==================  ==================================================
Item                Value
==================  ==================================================
TOP                 MSB 16, 8, 4, 2, 1 and the sampling unit
TOPL                LSB 16, 8, 4, 2, 1 and the termination
Ca                  1.24 Cu, as drawn
TOP load            55 fF (comparator input, open top reset, wire)
Cp on TOPL          0 and 6.4 Cu, one run each (w = 26.807 and 31.968)
references          VREFP 0.8 V, VCM 0.4 V, VREFN 0 V
noise and kT/C      off, so nothing is drawn
==================  ==================================================

The model's own run is parked: the testbench sets the model's input count
out of reach and drives RST_N, CAL_EN, ALPHA_IN, OFFSET_IN, the trip point
and the input itself by hierarchical reference, and forces DEC for the
stuck cases. Each run is limited by cycle counts, and a run that does not
print its closing line, or prints a line the script does not know, stops
the bench without a figure.

Expectations
------------

The testbench sums each line's move, weight times its step on each side,
into D = V(TOPN) - V(TOPP), and searches as the comparator does (DEC high
for D above the trip point). From that it gets:

- the codes of calibration frames A and B, hence the expected ALPHA_OUT,
  round(2^18 / (4 (c_B - c_A) + 128)), and OFFSET_OUT, (c_A + c_B) / 2
  rounded to the nearest with ties toward zero;
- the eleven decisions of an input frame with the LSB array released from
  code -P, and the word from them with the expected alpha, clamped to 0 and
  1023.

The offset in LSB-array codes is o = -V_trip / q, with q the differential
step of one code, so +8 mV reads as o = -9.50 at Cp = 0 and -11.33 at
Cp = 6.4 Cu. Each calibration frame's code is also read from DEC on the
falling CLKC edges, so the codes that the engine saw are checked, not only
its results.

Cases
-----

Every case runs at both values of Cp. Every DOUT_VALID is checked for
CAL_DONE high in a calibrating run and for ALPHA_OUT equal to the expected
alpha.

===================  ============================================================
Case                 Checks
===================  ============================================================
R1                   offsets 0, +8 and -8 mV: eight calibration codes, none at
                     ±31.5, each equal to its expectation; CAL_DONE 210 edges
                     after RST_N rises; ALPHA_OUT and OFFSET_OUT as expected;
                     w from ALPHA_OUT within the bound below
R9                   no DOUT_VALID for the divider frame, and the first word
                     after CAL_DONE in every calibrating case equals the
                     expected word
R4, R15              ±8 mV: the offset left after the preset, (o - P) alpha / 2,
                     within 0.5 LSB; the word at 0 V within one code of 512; eight
                     inputs as expected and within one code of the ideal code;
                     0 and 1023 at -0.8 and +0.8 V and at ±0.9 V
R14                  o = +9.5 and -9.5: c_A + c_B = 2 o, OFFSET_OUT 9 and -9
R11                  ±8 mV: calibrate and convert eight inputs, then reset with
                     CAL_EN low and ALPHA_IN, OFFSET_IN from the outputs; the
                     same words, CAL_DONE low, the outputs equal the inputs
R6, stuck            DEC at 0 and at 1 for 40 frames from the release: CAL_DONE
                     low and no DOUT_VALID; after DEC frees, the right alpha and
                     preset and the expected first word
R6, first frame      DEC at 0 and at 1 in the first calibration frame only: that
                     code at ±31.5, exactly one pair repeated (CAL_DONE 32
                     edges later), the right results
CAL_EN               lowered in the fourth calibration frame at 0 and ±8 mV:
                     the calibration runs as with CAL_EN high
Reset                RST_N low in mid-frame after a calibration and in
                     mid-calibration: outputs at reset within 1 ns, a new
                     calibration at -8 mV with the checks of R1, and its words
===================  ============================================================

Bounds
------

- w from ALPHA_OUT lies within 0.5 + w^2 / 65536 codes of the true w. With
  no noise each pair repeats the same two codes, each on the half-code grid
  with an error below half a code, and w = 16 + (c_B - c_A) / 2 halves their
  difference, so its error stays below 0.5. ALPHA_OUT's rounding of half a
  step in 1024 adds w^2 / 65536 (0.016 codes at w = 32).
- The word at 0 V lies within one code of 512. The estimate of o is on the
  half-code grid, so the preset can leave up to one LSB-array code, which
  is alpha / 2 = 0.6 LSB at alpha 1.2. The exact word is checked separately
  against the expectation.
- At ±8 mV the offset that the preset leaves, referred to the input, must be
  0.5 LSB or less, as design review R4 asks. It is 0.29 LSB at Cp = 0 and
  0.16 LSB at Cp = 6.4 Cu. A case whose o lies near a tie can leave up to
  0.6 LSB, which R14 budgets, so this bound holds for these offsets only.

Results
-------

``signoff sim signoff/mbascal.toml logic --corner tt`` on 2026-12-24
printed ``unknown_outputs = 0`` and ``failures = 0`` in about 4 s on one
core, with 502 checks at each Cp. The calibrations gave:

========  ========  ======  ==========  ==========  ============
Cp (Cu)   offset    o       c_A, c_B    ALPHA_OUT   OFFSET_OUT
========  ========  ======  ==========  ==========  ============
0         0         0       -10.5 10.5  1237        0
0         +8 mV     -9.50   -20.5 1.5   1214        -9
0         -8 mV     9.50    -1.5 20.5   1214        9
6.4       0         0       -15.5 15.5  1040        0
6.4       +8 mV     -11.33  -27.5 4.5   1024        -11
6.4       -8 mV     11.33   -4.5 27.5   1024        11
========  ========  ======  ==========  ==========  ============

The planted fault ``preset_sign`` (the preset's sign flipped) was applied
with ``patch -p1`` to an exported copy of the tree, and the bench on that
copy printed ``failures = 130``: every word after a calibration at ±8 mV
or at the ties moved by about twice the offset.

The kit-cell netlist bench (``make netlist_tb``) runs the same testbench as
``make rtl_tb``, which contains the restart with CAL_EN low from the stored
ALPHA_OUT and OFFSET_OUT at ±8 mV.
