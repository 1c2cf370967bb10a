Run time with the calibration engine
====================================

The calibration grows both long runs. ``whole`` now starts from zero with
the bias off, waits out the 64-cycle hold-off, calibrates with four pairs of
frames, drops the divider frame's word and then converts its eight inputs,
so it simulates 22.2 frames instead of 9.2. ``whole_tt`` keeps CAL_EN low
and its three frames, but the sequencer's kit-cell netlist carries the
engine.

Figures
-------

Each run below is ``signoff sim signoff/mbascal.toml BENCH --corner C`` on
2026-12-24, one thread, extracted array and schematic for the rest, with up
to nine other simulations sharing the eight cores.

======================  ======  ==========  ==========  ==========  =======
Bench                   Frames  Devices     Timepoints  Iterations  CPU (s)
======================  ======  ==========  ==========  ==========  =======
whole, tt, before       9.2     791 + RTL   14543       50719       290
whole, tt               22.2    791 + RTL   30850       101851      706
whole, slow_cold        22.2    791 + RTL   31068       108983      726
whole, fast_hot         22.2    791 + RTL   30629       99508       689
whole_tt, before        3.2     791 + 3604  (2)         (2)         867 (2)
whole_tt, first engine  3.2     791 + 5832  5993        27769       1439
whole_tt                3.2     791 + 5096  6056        28127       1378
======================  ======  ==========  ==========  ==========  =======

"Devices" counts the analog blocks' transistors and the sequencer's
transistors as kit cells (RTL where the sequencer runs in Icarus). The first
``whole`` line is the run of the same tree before the calibration. (2) is
the last ``signoff run signoff/mbascal.toml`` before the engine, whose
timepoints and iterations were not kept. The first engine added 2204
transistors, the final one 1468 (design note "Calibration engine over its
transistor budget").

Both benches stay inside their budgets: ``whole`` at 12 minutes a corner
against 20, and ``whole_tt`` at 23 minutes against 30. ``whole`` grows with
its frames (32 s a frame), and the hold-off frames cost little because
nothing switches. ``whole_tt`` costs about 49 ms a Newton iteration, and the
engine's cells add work to every iteration even while its clock is gated.

The clean-clone run of ``.ci/run`` on 2026-12-24 (tree b119445, 8 cores,
empty HOME, ``signoff run`` on both configurations) took 1657 s in all, with
SIGNOFF PASS on both. There ``whole`` took 466 s at tt, 494 s at slow_cold
and 461 s at fast_hot, and ``whole_tt`` 1038 s, with the same timepoints and
iterations as above: the CPU times in the table are higher because more
runs shared the cores.

The last clean-clone run (tree ae3cd35, after a change to the benches'
Python only) took 1922 s with SIGNOFF PASS on both configurations:
``whole`` 607, 664 and 587 s at tt, slow_cold and fast_hot, ``whole_tt``
1215 s, with the same timepoints and iterations again. The spread between
the two clean-clone runs is the machine's load, not the circuit.

What is left
------------

``whole_tt`` has 7 minutes of margin on its 30. The engine's gated clocks
keep its flip-flops quiet, but every added transistor is still evaluated, so
any growth of the sequencer comes straight out of that margin.
