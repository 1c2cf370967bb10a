Memory after full scale on a floating TOP
=========================================

What was seen
-------------

``signoff sim signoff/mbascal.toml floating_top -j 2 --out
build/sim/float_final`` (2026-12-24, uncommitted tree on top of 8f1cd93,
extracted array, schematic comparator and drivers) met ``kickback`` at every
corner and temperature, and met ``memory_floating`` everywhere except
fast_hot: 25.8 uV at 27 C, and at 105 C the trip points lay beyond the
then ±60 uV search, so no figure was printed. The memory after a one-code
and a 16-code input stays within 1.5 uV. After a full-scale input it has
the opposite sign of the previous decision at every corner, and it grows
from slow_cold (4.2 uV at 105 C) to tt (18.3 uV at 105 C) to fast_hot.

Cause
-----

TOP loses differential charge while it holds a full-scale residue, and the
trip point, read in the charge that the array puts on TOP, moves against
the previous decision. We read x = V(TOPN) - V(TOPP) directly in ngspice on
copies of the fast_hot run folders, with the previous full-scale input taken
back and no trial, 15 ns before the trial strobe. The 105 C column is from
the run folders of the first run above (3 um reset), and the 27 C column
from those of attempt 3 below (1 um reset, which at 27 C leaks under a
picoampere either way):

==============================================  ========  =========
Case                                            27 C      105 C
==============================================  ========  =========
as built                                        25.0 uV   64.5 uV
comparator replaced by 40 fF a side             0.6 uV    64.5 uV
the same, top reset gates held at -0.3 V        ..        0.8 uV
==============================================  ========  =========

Two currents discharge the low TOP node, which sits about 0.05 V above VSS
at a full-scale residue:

- The comparator's input pair. An operating point of the comparator alone
  with its inputs at 0.06 V and 0.74 V (fast_hot, 27 C) draws 0.80 nA out
  of the low input, against 18 pA at balance, and removing the
  neutralisation devices leaves it unchanged. It is the kit model's gate
  tunnelling current of the conducting input device, whose drain rises while
  its gate sits near VSS. Over the 31 ns of a held residue it is 25 uV.
- The top reset's subthreshold leakage at 105 C. The low TOP node becomes
  the reset switch's source, with its gate only 0.05 V below it, and a
  3 um switch conducts about 1.7 nA from VCM at ff, 105 C. A longer channel
  leaks more on this kit (7 nA at 0.26 um, 11 nA at 0.5 um for 3 um width),
  because the shortest device has the highest threshold.

The earlier attempt 1 below held the reset gate low in the whole bench and
showed no change at 27 C, where the reset does not leak. At 105 C the
leakage is the larger part.

Attempts
--------

#. The top reset's gate held at -0.3 V after the sampling instant (fast_hot,
   27 C): 25.8 uV, unchanged, because at 27 C the reset hardly leaks.
#. XDELC three times as wide (6 um), which makes the equaliser's pulse about
   three times as long: 24.8 uV. The preamp's recovery is not the cause.
#. XMTOP at 1 um instead of 3 um, which cuts its leakage by 3.7.
   ``signoff sim signoff/mbascal.toml floating_top --corner fast_hot -j 3
   --out build/sim/float_ff`` (2026-12-24, tree da01510 with the change)
   gave 13.6 uV at -40 C, 25.8 uV at 27 C and 44.5 uV at 105 C. But the
   narrow switch slews TOP back to VCM too slowly at slow_cold after a
   near full-scale step between samples, and ``front_end`` fell from
   -104.5 to -71.6 dBc there (``--out build/sim/fe``, same tree). The switch
   was set back to 3 um.

What is left
------------

- ``memory_floating`` is unmet at fast_hot, 27 C (25.8 uV) and 105 C. The
  search now spans ±120 uV in 8 steps, and ``signoff sim
  signoff/mbascal.toml floating_top --corner fast_hot --at temp=105 --out
  build/sim/float_ff105`` (2026-12-24, tree b80f189 with the wider search
  and the 3 um reset) printed 63.3 uV there.
- In a conversion the full-scale residue lasts one cycle, from the sampling
  instant to the MSB16 move, and the loss is about 25 uV at TOP, 0.02 LSB.
  The calibration's residues stay within about 10 mV of VCM, where both
  currents are negligible, so the calibration does not see it.
- A fix needs the input pair kept off large gate-drain voltages (a cascode
  or a clamp on the preamp outputs) and a reset switch that holds its
  gate below its source (a negative off level), or a top-plate clamp that
  keeps TOP well above VSS. None of these was tried.
