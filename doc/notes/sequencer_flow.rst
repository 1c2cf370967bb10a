Sequencer through the stock OpenROAD flow
=========================================

The sequencer is placed and routed by the kit's stock OpenROAD flow (the
flow under ``$FLOW_HOME``, platform ``ihp-sg13g2``) from whatever
``rtl/sar_sequencer.sv`` holds when it runs. ``flow/run.py`` calls the
flow's ``make finish`` with ``flow/config.mk`` and ``flow/sar_sequencer.sdc``,
and every output goes to the run folder: ``$SIGNOFF_DIR`` under sign-off,
``build/flow`` under ``make flow``. It then times ``6_final.odb`` with the
flow's ``6_final.spef`` in ``flow/corner_timing.tcl``, one OpenROAD session
for each Liberty corner, because the flow's own summary gives only the
worst of both corners. The bench ``flow`` in ``signoff/mbascal.toml``
runs the same script once (``no_corners``) and feeds the rows route,
setup_slack and hold_slack.

Flow settings
-------------

==========================  ==========  ==============================================
Setting                     Value       Reason
==========================  ==========  ==============================================
``SYNTH_HDL_FRONTEND``      slang       reads the SystemVerilog
``ABC_AREA``                1           the period is long, 455 cells out of synthesis
``CORNERS``                 slow fast   the flow repairs both Liberty corners
``HOLD_SLACK_MARGIN``       0.1 ns      the final SPEF has one RC corner for both
``CORE_UTILIZATION``        40 %
``PLACE_DENSITY``           0.6
``CORE_MARGIN``             20 um       design note "Pins beside the core ring"
``CTS_CLUSTER_SIZE``        8           the Liberty fanout limit of 8 binds the tree
``CTS_BUF_DISTANCE``        50 um       the same limit at the root
``SKIP_CTS_REPAIR_TIMING``  1           budgets from the mean clock arrival
``POST_CTS_TCL``            own script  reads the SDC again and repairs timing
``MAKE_TRACKS``             own script  tracks on the cells' grid
``FASTROUTE_TCL``           own script  layer adjustment 0.3
``NUM_CORES``               2
==========================  ==========  ==============================================

The port budgets count from the registers' mean clock arrival, which only
exists once the tree is built, so ``flow/post_cts.tcl`` reads the SDC
again after the tree and repairs timing there. The Liberty corners are
slow (1.08 V, 125 C) and fast (1.32 V, -40 C). The SDC sets a 5% derate
(``set_timing_derate -early 0.95`` and ``-late 1.05``), because the
platform has no derate of its own, and clock uncertainty of 0.2 ns for
setup and 0.05 ns for hold.

Port budgets
------------

CLK is 32 MHz (31.25 ns). Decisions are strobed by CLKC, which rises on the
falling CLK edge, and the DAC moves on the rising edge.

=====================================================  =========================================  ==================================================
Ports                                                  Neighbour                                  Budget
=====================================================  =========================================  ==================================================
DEC                                                    comparator's SR latch through a buf_1       5.5 ns after CLKC's rise (5 ns decision, 0.5 ns
                                                                                                   allowed for the buffers), at least 0.1 ns
SAMPLE, UP_M, DN_M, UP_L, DN_L                         buf_2, then the drivers                    12 ns before the next CLKC rise, held 5 ns after it
TOPRST                                                 buf_2, then the top reset                  before the next rising CLK edge
CLKC                                                   buf_2, then the comparator                 generated clock (below)
DOUT, DOUT_VALID, CAL_DONE, ALPHA_OUT, OFFSET_OUT      chip logic on CLK, 10 fF                   15.6 ns max, 0 ns min
RST_N, CAL_EN, ALPHA_IN, OFFSET_IN                     static, or through the reset synchroniser  31.25 ns max delay, no hold check
=====================================================  =========================================  ==================================================

The outputs to the analog blocks carry 5 fF (a buf_2 input and a short
wire). The DAC budget of 12 ns is the settling of a reference step from its
buffer's input, and SAMPLE gets the same (design note "SAMPLE in the first
half cycle").

CLKC
----

CLKC is CLK gated by the flip-flop ``converting`` (``converting & ~CLK``).
Timed as a data output against the registers' mean clock arrival, its hold
fails by 0.1 to 0.2 ns in a comparison that has no circuit behind it
(design note "CLKC hold against the registers' clock").

CLKC is therefore a generated clock on its port (``-combinational
-invert`` from CLK), and DEC and the DAC outputs are timed against it, so
its real latency through the gate enters those paths. What is left of the
gate is its enable. ``converting`` must change while CLK is high, or CLKC
pulses. OpenSTA infers no gating check where the gated clock leaves
through a port, so the SDC finds the gate from the port through the output
buffers and places a data check of the enable against CLK there, with
multicycles that compare setup with the falling edge that follows and hold
with the rising edge that launches. No cell or register name is written in
the SDC, so the check follows whatever the RTL holds. No change of the RTL
was needed.

Results
-------

The figures below are from ``signoff sim signoff/mbascal.toml flow --corner
tt`` on 2026-12-24 (05:07 UTC), on the sequencer without its calibration
engine. They come from the routed layout with the flow's extracted SPEF,
timed one Liberty corner at a time.

=====================================  ===========  ===========
Figure                                 slow         fast
=====================================  ===========  ===========
Setup slack                            2.200 ns     3.030 ns
Hold slack                             0.316 ns     0.104 ns
CLKC gate, enable before CLK falls     14.002 ns    14.830 ns
CLKC gate, enable after CLK rises      1.067 ns     0.418 ns
=====================================  ===========  ===========

- Routing violations: 0.
- Cells: 539, of which 455 come out of synthesis and most of the rest are
  port and clock-tree buffers. 58 are flip-flops. No slew, capacitance or
  fanout limit is violated.
- Core area 15038 um2, die area 27131 um2 (164.7 um square).
- The worst setup path runs from ``converting`` to DN_L[1] against CLKC.
  DEC reaches the correction's registers with 6.24 ns to spare at slow.
- The worst hold is on DOUT_VALID against the chip's logic at fast.

The bench took 1 min 48 s. The flow's make run took 106 s, of which its
steps logged 66 s (40 s of detailed routing), and the two timing sessions
took the rest. A run at 04:59 UTC, before two SDC comments were reworded,
gave the same figures in 1 min 43 s. Before the tracks followed the cells'
grid and synthesis mapped for area, the same bench took 4 min
42 s, with 596 cells, a die of 30543 um2, and 67 s of global and 154 s of
detailed routing.

The calibration engine will gate the clock of its registers with a latch.
A scratch copy of the RTL whose correction register was clocked through
such a gate (a latch open while CLK is low, and an AND with CLK) ran through
the same script on 2026-12-24 without a change to ``flow/``: no routing
violation, setup slack 1.888 ns at slow, hold slack 0.105 ns at fast and 575
cells. OpenSTA inferred the gating check on that AND by itself.

Results with the calibration engine
-----------------------------------

With the calibration engine, DOUT without a register and the area mapping
of ``rtl/synth.tcl``, the same bench (``signoff sim signoff/mbascal.toml
flow --corner tt``, 2026-12-24, 05:40 UTC) gave:

=====================================  ===========  ===========
Figure                                 slow         fast
=====================================  ===========  ===========
Setup slack                            2.785 ns     3.404 ns
Hold slack                             0.325 ns     0.107 ns
CLKC gate, enable before CLK falls     14.451 ns    15.001 ns
CLKC gate, enable after CLK rises      0.693 ns     0.265 ns
=====================================  ===========  ===========

- Routing violations: 0. Cells: 905. Core area 23297 um2, die area
  37731 um2. The flow took 188 s.
- The worst setup path now runs from DEC to the LSB16 flip-flop (UP_L[4]),
  through the calibration's sums and window at the edge that ends a frame.
- The engine's three clock-gate latches take their enable while CLK is low
  and borrow into that half cycle. OpenSTA reports zero slack at a borrowing
  latch's D pin and checks the borrowed time again at the gate, so
  ``flow/corner_timing.tcl`` leaves such a latch out of the worst setup slack
  and prints how many latches borrow. A latch whose data misses its closing
  edge keeps its negative slack and counts.

What is open
------------

- The flow's own synthesis maps the RTL. ``whole_tt`` simulates the netlist
  of ``rtl/synth.tcl`` (359 cells), not the placed one.
- check_setup lists CLKC as an output without an output delay and as an
  unconstrained endpoint, because it is the forwarded clock.
- The flow's ``make lvs`` fails as installed and is not used. No metal fill
  was inserted and the flow's DRC was not run.
