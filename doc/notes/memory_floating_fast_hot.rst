Memory after full scale on a floating TOP
=========================================

What was seen
-------------

``signoff sim signoff/mbascal.toml floating_top -j 2 --out
build/sim/float_final`` (2026-12-24, uncommitted tree on top of 8f1cd93,
extracted array, schematic comparator and drivers) met ``kickback`` at every
corner and temperature, and met ``memory_floating`` everywhere except
fast_hot: 25.8 uV at 27 C, and at 105 C the trip points lay at the edge of
the then +-30 uV search (29.5 uV), so that run printed no figure. A rerun of
fast_hot, 105 C with a +-60 uV search (``--corner fast_hot --at temp=105
--out build/sim/float_fh105``) also ended at the edge of its search (59.5 uV), so the memory there is
above 59 uV and no figure was printed (214 CPU seconds). The memory after a
one-code and a 16-code input stays within 1.5 uV. After a full-scale input
it has the opposite sign of the previous decision at every corner, and it
grows from slow_cold (4.2 uV at 105 C) to tt (18.3 uV at 105 C) to fast_hot.

Attempts
--------

Each attempt reran the full-scale bisection (+-60 uV, 7 steps) directly in
ngspice on a copy of the fast_hot, 27 C run folder, with the cells edited.

#. The top reset's gate held at -0.3 V after the sampling instant, which
   stops its subthreshold leakage while TOP sits 0.32 V from VCM:
   25.8 uV, unchanged. The reset's leakage is not the cause.
#. XDELC three times as wide (6 um), which makes the equaliser's pulse about
   three times as long: 24.8 uV. The preamp's recovery after the equaliser
   is not the cause either.

A third attempt was not made before the report was due.

Cause
-----

Not found. What is left that moves the charge on a floating TOP during a
full-scale cycle is the comparator's input pair (its gate current at up to
1 V of gate-source voltage, largest at the fast corner) and the DAC's own
return of the full-scale group to VCM (x read 0.1 ns before the trial strobe
with no trial was about -6 uV after a positive previous input at tt).

What is left
------------

- ``memory_floating`` is unmet at fast_hot, 27 C and 105 C.
- The next runs to make: the same bisection with the comparator's input pair
  gate current removed (a model option or a bench with the pair's gates
  behind ideal buffers, as a diagnosis only), and x read at the trial strobe
  with the comparator replaced by its input capacitance.
