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

What is left
------------

The bootstrap itself still depends on the edge. A bootstrap that releases its
pull-down from XMON's own state would not, and that is the better fix. The
sample_ron testbench keeps its faster edge, so its resistance and stress
figures are pessimistic against the core.
