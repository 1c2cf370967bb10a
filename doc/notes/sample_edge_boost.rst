Bootstrap boost and the SAMPLE edge
===================================

The bootstrap's boost depends on how fast SAMPLE rises. When the DAC drivers
stopped loading SAMPLE, its edge became about twice as fast and every
bootstrap lost part of its boost.

What was seen
-------------

With the shared sampling logic (design note "DAC drivers with shared sampling
logic") SAMPLE drives two bootstraps and two ``sample_done`` cells in place of
twelve drivers. ``signoff sim signoff/mbascal.toml sample_ron --corner
slow_cold`` (schematic, 2026-12-24) printed ``vg_peak_v = 1.650`` and
``ron_msb16_ohm = 349.6``, against 1.677 V and 303.9 ohm with the old
drivers. In ``whole`` at slow_cold, with the kit's buf_4 still on SAMPLE,
SAMPLE rose in 0.23 ns (10 to 90%) and VGP fell to 0.770 V above the input at
the highest input, about 20 mV below the old circuit.

Cause
-----

At SAMPLE's rise XMSTART pulls GATE_ON down, so XMON connects the boost
capacitor to VG, while the VG pull-down still holds for the short delay. A
faster edge opens XMON earlier in that overlap, and more of the capacitor's
charge goes to VSS. A 100 fF load added to SAMPLE in a scratch copy of the
testbench brought ``vg_peak_v`` back to 1.680 V and ``ron_msb16_ohm`` to
297.7 ohm.

Fix
---

SAMPLE's buffer in ``mbascal_core`` is now the kit's buf_2, sized for its
lighter load. SAMPLE rises in 0.43 ns at slow_cold, and VGP and VGN are again
within 8 mV of the old circuit over the whole input range.

Fix in the bootstrap
--------------------

XMSTART's gate is now START, the NOR of LATE_B (SAMPLE through one inverter)
and PULL, the gate of the VG pull-down XMPD. START rises only once PULL has
fallen, so XMON connects the capacitor to VG after XMPD is off, whatever the
edge of SAMPLE. It falls one stage after SAMPLE, ahead of XMGOFF, so the two
never fight at the end of tracking. The gate adds four transistors to each
bootstrap.

``sample_ron`` now drives two copies of the on-resistance section: one by a
buf_2 with nothing else on SAMPLE (the fast edge), and one by a buf_2 with the
core's load (the 25 fF wire and the other side's bootstrap and sample_done).
Both VG nodes carry the core's 10 fF of wire.
``signoff sim signoff/mbascal.toml sample_ron --corner C`` (2026-12-24,
uncommitted tree on top of 8f1cd93 that was committed as fe39713,
schematic):

==========  ==============  ==============  ===========  ===============
Corner      SAMPLE rise     VG above 0.8 V  difference   MSB16 resistance
==========  ==============  ==============  ===========  ===============
slow_cold   0.154, 0.421 ns 875.5, 873.7 mV 1.76 mV      284.9, 287.6 ohm
tt          0.119, 0.320 ns 964.9, 964.6 mV 0.35 mV      162.6, 162.8 ohm
fast_hot    0.094, 0.242 ns 1072.3 mV both  0.04 mV      128.0 ohm both
==========  ==============  ==============  ===========  ===============

The row ``sample_edge_boost`` holds the difference to 5 mV. The boost also
grew, since no charge is lost at the start of tracking: MSB16's resistance at
slow_cold fell from 346.4 ohm to 284.9 ohm with the fast edge, and VG peaks
at 1.69 V there (1.65 V before).

What is left
------------

Nothing of the edge. The core keeps its buf_2 on SAMPLE, which is enough for
its load.
