Run time of whole_tt
====================

``whole_tt`` simulates the whole converter with the sequencer as kit cells
on transistors: 359 cells and 3604 transistors of logic, about 1300
transistors in the analog blocks and 28 kit buffers, 17521 circuit
equations in all. Device evaluation dominates, at roughly 10 us for each
transistor in each Newton iteration.

First run
---------

The first run converted two DC inputs over 3.1 frames after reset at tt
(``signoff sim signoff/mbascal.toml whole_tt --corner tt``, schematic,
one thread):

==========================  ========
Transient analysis          1473 s
Whole analysis              1508 s
Timepoints                  5764
Newton iterations           26599
==========================  ========

The operating point took 471 iterations and 36 s. The run itself failed
its measurement: the stop time ended inside the second word's DOUT_VALID
pulse. The bench now stops 3.2 frames after reset. Its first full run in
``signoff run signoff/mbascal.toml`` took 1508 s of analysis, 5884
timepoints and 26964 iterations, and met function_tt with no code error and
118.8 uA of supply current. That is inside the bench's 30 minutes but with
little margin, so the deck now also selects KLU (``.option klu``), which
gave the same timepoints and iterations 8% faster on the co-simulated
converter and 23% faster on the sequencer alone. With KLU, the clean-clone
run of ``.ci/run`` on 2026-12-23 took 1266 s for ``whole_tt`` (5884
timepoints, 27083 iterations) and between 723 and 779 s for each corner of
``whole``; the whole of ``.ci/run`` took 29 minutes on 8 cores.

Budget
------

Three frames are the least that give two words and two whole frames of
supply current, so the length of the run cannot come down further. Two
settings already halve it against the defaults:

- ``.tran 1n`` in place of ``.tran 100p``, because ngspice caps the time
  step at the print step, which gave 11 timepoints a nanosecond.
- ``.option xtrtol=7``, because XSPICE lowers the truncation-error factor
  to 1 by default. On a 400 ns run of the co-simulated converter this took
  the transient from 70 s to 44 s.

The next saving is in the circuit: each ``dac_driver`` has 52 transistors,
and a driver that shares the sampling-done delay between units would save
about a third of the analog devices.

After the shared driver logic
-----------------------------

With the drivers sharing their sampling logic (791 analog transistors, see
the design note "DAC drivers with shared sampling logic") and the drawn
array extracted, the clean-clone run of ``.ci/run`` on 2026-12-24 took
852 s for ``whole_tt`` (5825 timepoints, 26815 iterations) and 258 to 284 s
for each corner of ``whole`` (14349 to 14543 timepoints, 49139 to 52656
iterations). The whole of ``.ci/run`` took 1030 s on 8 cores. That run was
made on the tree just before this paragraph was added.

After the front-end repairs
---------------------------

The bootstrap's gated start adds four transistors a side (836 analog
transistors; the sequencer keeps 619 cells and 5506 transistors), and
``whole`` saves the equaliser's node as well. The clean-clone run of
``.ci/run`` on tree 4c22674 (2026-12-24, 8 cores, empty HOME) took 2121 s
with the new ``floating_top`` and ``front_end`` benches beside the rest:

==============  ========  ==========  ==========
Run             CPU       Timepoints  Iterations
==============  ========  ==========  ==========
whole_tt        1394 s    6224        29561
whole tt        1128 s    56827       192952
whole slow_cold 1134 s    57184       198414
whole fast_hot  1048 s    55660       187328
==============  ========  ==========  ==========

``whole`` is within its 20 minutes a corner, and ``whole_tt`` stays over
its 20 CPU minutes, as before. Each of the nine ``floating_top`` runs took
265 to 337 s and each ``front_end`` run 385 to 471 s in that run, with all
eight cores busy.
