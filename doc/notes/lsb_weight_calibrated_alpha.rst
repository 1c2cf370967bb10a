Model: lsb_weight on the array, not on a calibrated alpha
=========================================================

The project's own row ``lsb_weight`` holds alpha at 1.0 or more, so that the
LSB array weighs at least its ideal. The planted fault ca_textbook (Ca drawn
at the textbook 32/31 Cu in the array and its schematic,
``tests/faults/ca_textbook.patch``) must fail it at every corner.

The row judges ``alpha_array`` of the model bench, 32 / w of the model's
weights. These are the weights that the model converts with: the extracted
array from ``$SIGNOFF_NETLIST`` with the comparator's input, the open top
resets and the 5 fF TOP wire on TOP and the resets on TOPL
(``model.corner_sides()``), and w read as the calibration reads it,
16 + (MSB1 - LSB16) / code. The calibrated alpha, ``alpha_quiet``, is still
printed and is not judged.

History
-------

The row has moved twice before.

- Tree bc1f889 judged the calibrated alpha with the comparator's noise on.
  The clean-clone run of ``.ci/run`` on 2026-12-24 failed its faults check
  with ``no item of spec:lsb_weight went from pass to fail``: the fault's
  array read w = 32.10 (alpha 0.997), but that calibration found w = 31.75
  and alpha 1.0078. Commit 289226b moved the row to ``alpha_array``.
- Commit 02a077e moved it to ``alpha_quiet``, the lowest alpha of the
  model's noiseless calibration over the nominal offset and ±8 mV.
- Design review R24 found that this passes a light LSB array. The quarter
  read is good to 1/4 code, so an array up to w = 32.25 can read alpha 1.0
  or more. The fault read alpha 1.0000 at ±8 mV and was caught only at the
  nominal offset.

Commit 889573b moved the row back to ``alpha_array``, whatever the
calibration's own error.

Runs
----

``signoff sim signoff/mbascal.toml model --corner C --out build/sim/lsb_C``
for each corner on 2026-12-24, extracted array, comparator, bias and top
reset as schematics. The drawn array ran on tree 889573b (at slow_cold and
fast_hot with the change of ``mbascal/ngspice.py`` from 4e351e1, which only
writes the log while ngspice runs, already in the worktree). The fault ran
on a scratch worktree of 889573b with the patch applied and ``make layout``.

=========  ===========  ============  ===========  ============  ======================
corner     drawn w      alpha_array   fault w      alpha_array   fault alpha_quiet
                        (drawn)                    (fault)       (nominal, +8, -8 mV)
=========  ===========  ============  ===========  ============  ======================
tt         26.821       1.1931        32.100       0.9969        0.9922, 1.0000, 1.0000
slow_cold  26.795       1.1942        32.098       0.9970        0.9922, 1.0000, 1.0000
fast_hot   26.853       1.1917        32.103       0.9968        0.9922, 0.9922, 0.9922
=========  ===========  ============  ===========  ============  ======================

The row is met on the drawn array and missed on the fault at every corner.
The drawn array's ``alpha_quiet`` read 1.1963, 1.1963 and 1.1855. Each run
took 156 to 219 s of CPU on one core, with another model run beside it.

What is left
------------

The row says nothing about the calibration's error, which the rows
``calibration_error`` and ``model_step`` of the whole converter hold.
