DAC drivers with shared sampling logic
======================================

Each side's bottom plates are now driven by four kinds of cell. The
sampling-done delay, which every driver used to repeat, is built once a side,
and the LSB array and the sampling unit get drivers without the parts they
never used.

=================  =====  ===========  ==========================================
Cell               Count  Transistors  Contents
=================  =====  ===========  ==========================================
``sample_done``    2      14           four 1.5 um delay stages on SAMPLE, DONE
                                       and DONE_B for one side
``dac_driver``     10     30           MSB array: sample, VCM, VREFP and VREFN
                                       switches with break before make
``lsb_driver``     10     25           LSB array: VCM, VREFP and VREFN switches
                                       with break before make
``sample_driver``  2      4            sampling unit: sample and VCM switches
=================  =====  ===========  ==========================================

The switches and their sizes are unchanged. What changed is the logic around
them:

- DONE falls as soon as SAMPLE rises and rises four long-channel stages after
  SAMPLE falls, as before, so the VCM switches still close only after the
  bootstrap has pulled VG down.
- In ``dac_driver`` and ``lsb_driver`` the VCM gate is one NOR of UP, DN, the
  VREFN gate and a signal that is high while the VREFP gate is on. In
  ``dac_driver`` that signal is also high until DONE rises. Both reference
  gates are still sensed on the switch gates themselves.
- The reference gates wait for the VCM gate to fall below the threshold of a
  NOR input (``dac_driver``, together with DONE_B) or of a skewed inverter
  (``lsb_driver``).
- The LSB array answers UP and DN at any time, so a plate preset to a
  reference while the MSB array tracks returns to VCM with break before make
  when the sequencer releases it.
- The sampling unit never moves to a reference, so its VCM switch follows
  DONE_B through one inverter.

``mbascal_core`` also gained the estimated 5 fF wire load on TOPP and TOPN
(the run from the array to the comparator and the top reset) and 10 fF on
each DONE and DONE_B net.

Device count
------------

Counted from the subcircuits that ``mbascal_core`` instantiates, without the
sequencer.

=================================  ======  =====
Block                              Before  After
=================================  ======  =====
DAC drivers                        1144    586
Bootstraps (2 x 32)                64      64
Comparator                         30      30
Bias                               7       7
Top resets (2 x 2)                 4       4
Kit buffers (25 x 4)               100     100
Total                              1349    791
=================================  ======  =====

Run time of whole
-----------------

Both runs are ``signoff sim signoff/mbascal.toml whole --corner tt`` on the
schematic, one thread, on 2026-12-24. The run before the change was made on
the tree just before the array lost its estimated wire loads, which adds
capacitors but no devices.

======================  ======  =====
Figure                  Before  After
======================  ======  =====
Circuit equations       4995    3049
Timepoints              14777   14601
Newton iterations       52911   51606
Analysis CPU time (s)   563.7   244.1
======================  ======  =====

The other corners after the change took 249.0 s (slow_cold, 14449 timepoints,
53093 iterations) and 231.8 s (fast_hot, 14349 timepoints, 49378
iterations). Every corner met function, with a largest code error of 0 LSB
at tt and 1 LSB at slow_cold and fast_hot.

``signoff sim signoff/mbascal.toml whole_tt --corner tt`` took 887.5 s of
analysis with 15575 circuit equations, 5917 timepoints and 27866 iterations
(the sequencer as kit cells), and met function_tt with no code error and
supply_current at 117.2 uA. The note "Run time of whole_tt" records 1266 s
and 27083 iterations for the old drivers in the clean-clone run.

Block benches
-------------

From ``signoff sim signoff/mbascal.toml dac_settle --corner C`` and
``sample_ron``, schematic, 2026-12-24. "Before" is the same tree with the old
drivers.

=====================  ==========  ==========  ==========
Figure                 tt          slow_cold   fast_hot
=====================  ==========  ==========  ==========
ref_settle_ns          2.01, 1.92  2.24, 2.12  1.45, 1.40
vcm_settle_ns          4.16, 4.39  5.05, 5.12  4.12, 4.30
bbm_sample_ns          1.86, 2.04  1.95, 2.15  1.94, 2.11
bbm_ref_ns             0.23, 0.25  0.38, 0.41  0.16, 0.17
bbm_release_ns         0.24, 0.19  0.40, 0.31  0.17, 0.13
ron_msb16_ohm          198, 206    304, 346    128, 128
=====================  ==========  ==========  ==========

Each cell gives the value before, then after. The rise in ``ron_msb16_ohm``
comes from SAMPLE's faster edge in that testbench, not from the drivers (see
the design note "Bootstrap boost and the SAMPLE edge"). ``bbm_release_ns``
is measured at 0.5 V on both gates, where the VCM switch, with its source
near 0.4 V, is still off.

Waveforms at slow_cold
----------------------

A copy of the deck of ``whole`` at slow_cold, with TOPP, TOPN, VGP, VGN, CLKC
and SAMPLE saved, was run in a folder of its own for the new drivers and for
the old ones on the same tree (schematic, 2026-12-24). The waveforms were read
by a scratch script that is not part of the project.

- VGP stays 0.789 to 0.863 V above INP while tracking (0.788 to 0.861 V with
  the old drivers), and VGN 0.789 to 0.861 V above INN (0.797 to 0.865 V).
  The window runs from 10 ns after SAMPLE rises to SAMPLE's fall, in the eight
  judged frames. The boost falls as the input rises.
- The residue TOPP minus TOPN moves by at most 84 uV in the last nanosecond
  before any strobe (76 uV with the old drivers). The worst strobe is always
  s0 of an input near full scale, where the residue is about 0.68 V, after
  the move of every plate to VCM. At every strobe with a residue below 50 mV
  it moves by at most 4.7 uV (4.9 uV before).

Sampling unit closing early
---------------------------

In a first version the sampling unit's VCM switch was driven by DONE itself.
``signoff sim signoff/mbascal.toml dac_settle --corner slow_cold`` printed
``vcm_settle_ns = 6.03``. The sampling unit closed about 0.3 ns before MSB16,
and the MSB array's move then pushed its plate 0.19 V past VCM through TOP.
At slow_cold the VCM switch has only about 30 mV of overdrive, so it slews
back rather than settling exponentially. The unit now closes through an
inverter on DONE_B and closes with MSB1. The NAND that holds the VCM gate
now scales with the driver, so MSB16's VCM gate lags the small units less.
The same command then printed 5.12 ns.

What is left
------------

- The sample_ron testbench drives SAMPLE with a faster edge than the core now
  does, which makes its ``ron_msb16_ohm`` and ``stress_v`` pessimistic.
- The LSB preset during tracking and its release at cycle 5.0 are not yet
  exercised by any testbench. They wait for the calibration engine.
- An earlier read of the old drivers at slow_cold gave 55 uV for the
  residue's last nanosecond. The read above gives 76 uV for the same
  drivers, so that figure is not confirmed, and the new drivers reach 84 uV.
  Both worst cases are at a residue of about 0.68 V, far from any decision.
