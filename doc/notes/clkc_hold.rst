CLKC hold against the registers' clock
======================================

CLKC is ``converting & ~CLK``, formed in the sequencer and sent through a
buf_2 to the comparator, where its rise strobes a decision.

What was seen
-------------

The first trial of the stock flow timed CLKC as a data output, with output
delays from the registers' mean clock arrival, and its hold failed by 0.1
to 0.2 ns. We repeated that on the routed layout of the design note
"Sequencer through the stock OpenROAD flow", with a scratch copy of
``flow/sar_sequencer.sdc`` that drops the generated clock, times DEC and the
DAC outputs against the falling CLK edge, and gives CLKC output delays of
0 ns from the mean arrival. Read with its SPEF, one Liberty corner at a
time, it gave a hold slack of -0.111 ns at fast and -0.189 ns at slow, both
on CLKC, from the CLK port through the gate (0.18 ns and 0.43 ns) against a
register's clock pin (0.29 ns and 0.62 ns).

Cause
-----

The CLK edge reaches the CLKC port through the gate sooner than it reaches
the registers through the clock tree. That comparison has no circuit behind
it. CLKC falls on the rising edge that captures DEC, the comparator's SR
latch keeps DEC while the StrongARM resets, and no register samples CLKC.

Fix
---

CLKC is a generated clock on its port (``-combinational -invert`` from
CLK), so DEC and the DAC outputs are timed against its real latency through
the gate. The one timing that the gate itself needs, its enable changing
only while CLK is high, is a data check of the enable against CLK at the
gate, which the SDC places by tracing back from the port. With this the
flow meets hold at both corners, and the gate's own margins are 1.067 ns
at slow and 0.418 ns at fast. No change of the RTL was needed.

What is left
------------

check_setup reports CLKC as an unconstrained output, because it is the
forwarded clock and carries no output delay.
