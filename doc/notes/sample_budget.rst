SAMPLE in the first half cycle
==============================

SAMPLE falls on the rising edge that ends tracking, and the first decision
s0 is strobed half a cycle later when CLKC rises. In that half cycle the
sequencer must deliver SAMPLE to its buf_2 and every bottom plate must move
to VCM.

What was seen
-------------

The first SDC gave SAMPLE the whole budget of the move to VCM, the 15 ns
of the project's row ``vcm_settling``, before CLKC's rise. The first run of
the flow (``python3 flow/run.py``, 2026-12-24, extracted layout of the
sequencer) repaired what it could after the clock tree and stopped with

::

   [WARNING RSZ-0062] Unable to repair all setup violations.

and the slow corner's own timing read ``setup_slack_slow_ns = -0.0468``
on SAMPLE. The 15.6 ns half cycle leaves 0.6 ns beyond 15 ns, and the
slow corner needs 1.09 ns from CLK to the SAMPLE port (0.63 ns of clock
tree, 0.30 ns of flip-flop, an inverter and the output buffer) against the
0.41 ns that CLK takes through the gate to CLKC.

Cause
-----

The row and the logic were budgeted apart. The row allows the drivers
15 ns, which leaves the logic less than a flip-flop and a clock tree.

Fix
---

SAMPLE now has the 12 ns that a reference step has before the strobe, the
DAC settling budget of the architecture, which leaves the logic 3.6 ns.
The move to VCM measured 5.2 ns at slow_cold in the last sign-off run, so
the drivers meet 12 ns with room. With this budget the flow meets setup
at both corners (design note "Sequencer through the stock OpenROAD flow").

What is left
------------

The row ``vcm_settling`` still allows 15 ns. Tightened to 12 ns it would
match the SDC, and the drivers would still pass it.
