make: the progress of whole
===========================

``make`` builds the sequencer, the co-simulation image and the array, and
then runs ``signoff sim signoff/mbascal.toml whole --corner tt``, which
takes 15 to 20 minutes of wall time.

What was seen
-------------

Nothing was printed between the build and the figures at the end. A
command bench of a throwaway configuration that printed a line to stdout
and to stderr every 2 s showed how signoff treats a command's output
(2026-12-24):

- Both streams go, interleaved as written, to ``command.log`` in the
  bench's run folder, and the file grows while the command runs.
- ``signoff sim`` prints nothing until the command ends, and then only the
  figures (``name = value``) and the rows.

ngspice prints no progress under signoff either. Its own ``Reference
value`` line is switched off by ``set norefvalue`` in signoff's start-up
file, and ``unset norefvalue`` in the deck does not switch it on again.

Fix
---

- The co-simulated sequencer (``benches/sar_sequencer_cosim.v``) writes the
  simulated time to ``sar_sequencer_time.txt`` in the run folder once a
  frame (0.5 us).
- ``make`` prints what it simulates, runs signoff with its default run
  folder named (``build/signoff/mbascal.sim.whole``), and every 60 s prints
  a line from ``python3 -m mbascal.progress``: the model's corner runs, the
  simulated time against the stop time, or the reading after the
  transient. Its exit status is signoff's.

Nothing judged changes. The transient of the fresh clone of tree 5dd1563
(progress file on) and of tree 4e351e1 (no progress) took 56,591 time
points and 191,880 iterations each. Their ngspice CPU was 1043 s and 986 s,
run side by side with other runs on the machine, so the difference is not
a measurement of the progress. The progress costs 22 lines of a file, a
search of the log every 2 s (0.07 ms each on the finished log) and one
Python start a minute.

``make`` in a fresh clone of tree 5dd1563 (2026-12-24, next to another
``make`` and other runs) took 18 min 33 s of wall time, 1111 s user and 6 s
system CPU. The run of 4e351e1 beside it took 17 min 57 s, 1075 s and 6 s.

What is left
------------

``whole_tt`` runs the sequencer as kit cells, writes no time file, and shows
only that its transient is running.
