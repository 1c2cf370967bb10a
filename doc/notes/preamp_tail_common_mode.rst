Preamp tail at a high input common mode
=======================================

What was seen
-------------

The preamp's input pair is PMOS, so its tail node sits a source-gate voltage
above TOP, and TOP's common mode moves with the input's. A second operating
point in ``comparator_noise`` at the comparator's common mode plus 50 mV
(0.45 V) prints ``tail_margin_high_mv``, judged by the row
``tail_margin_high`` (at least 50 mV at every corner and temperature).

``signoff sim signoff/mbascal.toml comparator_noise -j 1 --out
build/sim/noise_final`` (2026-12-24, uncommitted tree on top of 8f1cd93,
schematic comparator) gave:

==========  ========  =================  =================
Corner      Temp      0.40 V (mV)        0.45 V (mV)
==========  ========  =================  =================
tt          -40 C     236.0              187.4
tt          27 C      231.0              182.4
tt          105 C     233.8              185.4
slow_cold   -40 C     80.0               31.8
slow_cold   27 C      75.2               27.1
slow_cold   105 C     78.7               30.7
fast_hot    -40 C     393.1              344.4
fast_hot    27 C      387.4              338.7
fast_hot    105 C     388.9              340.4
==========  ========  =================  =================

The margin falls almost volt for volt with the common mode, and the row
misses at slow_cold at every temperature.

Cause
-----

At slow_cold and 27 C the operating point has 219.6 mV across the tail
against a saturation voltage of 144.3 mV (31.8 uA), with the pair at a
source-gate voltage of 460 mV against a threshold of 440 mV. The tail's
saturation voltage is set by its current density, which the 8x copy of the
bias unit fixes, and the pair is already near weak inversion, so only a wider
pair or a lower tail current density gains margin.

Attempts
--------

The operating points below are from ngspice runs of the slow_cold, 27 C deck
of the run above with the cells edited (0.40 V and 0.45 V common mode).

#. Input pair 36 um (neutralisation devices 18 um): 92.9 mV and 44.6 mV.
#. Input pair 48 um (neutralisation devices 24 um): 104.7 mV and 56.1 mV, and
   the row held at every corner and temperature (worst 54.0 mV, slow_cold,
   -40 C). The input capacitance doubled (41 to 79 fF at slow_cold, 27 C) and
   the preamp output recovered with about 2.75 ns instead of 2.3 ns.
   ``comparator_memory`` then missed at five of nine points (97.2 uV at
   slow_cold, 27 C), ``floating_top`` gave 29.5 uV after a full-scale input at
   slow_cold, 27 C, and ``dac_settle`` on the comparator's load missed
   ``reference_settling`` (13.5 ns at slow_cold), because the wider pair
   couples the preamp output's swing after the equaliser's release back onto
   TOP (4 mV over 10 ns on a 170 mV residue). A three times larger XDELC
   brought the floating memory back to -5.2 uV but left the settling at
   14.1 ns. The pair was set back to 24 um.
#. XTAIL at 128 um with the bias unit's mirrors (XMIRROR, XMIRROR2,
   XSENSEUP) and XREPP doubled, so the tail's current stays 8 units at half
   the density: 91.2 mV and 43.0 mV.

What is left
------------

- ``tail_margin_high`` is unmet at slow_cold (best 27.1 mV at 27 C on the
  committed design). A combination of attempts 1 and 3 should reach about
  60 mV at 0.45 V with 1.5 times the pair's capacitance, and would need
  ``comparator_memory``, ``floating_top`` and ``dac_settle`` rerun.
- Until then the comparator holds the tail margin of 50 mV only up to about
  0.425 V common mode at slow_cold. TOP's common mode falls as the input's
  rises by 0.88 of the input's change (bottom-plate sampling, with the 32
  sampling units 0.88 of TOP's capacitance, read from ``floating_top`` at
  tt), so the input common mode at the pins must stay at 0.37 V or above.
