whole: the co-simulation from a path with capitals
==================================================

The bench ``whole`` runs the sequencer's RTL in Icarus through d_cosim
(``benches/sar_sequencer_cosim.sp``). Its ``sim_args`` names the image
``build/rtl/sar_sequencer_cosim.vvp``.

What was seen
-------------

In a checkout whose path holds capital letters, ``whole`` stopped with
``0 words for 0 + 8 frames`` after about four CPU minutes of transient.
A short deck of the sequencer alone, run by ``ngspice -b`` from
``/tmp/CosimCheck/RunHere`` on 2026-12-24 with the image named by its
absolute path, printed

::

    /tmp/cosimcheck/runhere/sar_sequencer_cosim.vvp: Unable to open input file.
    Warning: mismatched XSPICE/co-simulator input counts: 21/0.

and then ran the transient to its end with SAMPLE and TOPRST held low.

Cause
-----

ngspice lowercases the strings of a ``.model`` line, so the path names a
file that does not exist. d_cosim only warns, and the analog circuit runs on
with a dead sequencer.

Fix
---

- ``mbascal/whole.py`` copies the image into the run folder, where ngspice
  runs, and names it there by its file name alone, which has no capitals.
- ``mbascal/ngspice.py`` writes the log while ngspice runs, and
  ``whole`` ends the run as soon as the log shows either line above, with
  the line in the error. A missing image stops ``whole`` before ngspice
  starts.
- ``tests/test_cosim.py`` runs the sequencer through ngspice from a folder
  with capitals (1.6 us, SAMPLE and TOPRST must toggle, under a second),
  checks that the absolute path stops the run, and fails when the image is
  missing. ``make check`` builds the image before the tests.

``make`` in fresh clones at ``/tmp/MakeClone/mbascal`` (tree 4e351e1) and
``/tmp/MakeClone2/Mbascal`` (tree 5dd1563) on 2026-12-24 converted all eight
inputs at tt.

What is left
------------

Other decks that name ``$ROOT`` in a ``.model`` string would fail the same
way. ``benches/sar_sequencer_cosim.sp`` is the only one today.
