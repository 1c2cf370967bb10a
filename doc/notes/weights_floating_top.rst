Weights bench: TOP and TOPL without an operating point
======================================================

The first ``weights`` deck left TOP and TOPL connected only through the
capacitors, the open top resets and the comparator's gate. At slow_cold the
MSB16 weight read 3% high and changed with frequency, while the other lines
were steady (an ngspice AC sweep from 10 kHz to 100 MHz on a copy of the
run folder of ``signoff sim signoff/cdac.toml weights --corner slow_cold``).
Two operating points of the same deck gave TOP at 0.39 V and 0.22 V, and TOPL
at 0.39 V and 0.5 mV.

Cause
-----

At -40 C the open resets conduct less than ngspice's gmin, so gmin and the
reset's drain junction set the DC level of both nodes. Each AC analysis
solved the operating point again, and the first of the twelve found another
state than the later ones.

Fix
---

The bench holds TOP and TOPL at VCM through 1 Gohm each, as the resets leave
them at the sampling instant. At 1 MHz that is 5000 times the array's
impedance. A sweep from 10 kHz to 100 MHz on copies of the run folders now
gives w at 1 MHz within 2e-6 codes of its value at 3 to 100 MHz at all three
corners. Only below 100 kHz do the hold resistors move it (by 5e-3 codes at
10 kHz). The weights of the bare array agree with those computed from the
extracted capacitances (``mbascal/netlist.py``) to 2e-8.
