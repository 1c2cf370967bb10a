DAC settling on the comparator's load
=====================================

``dac_settle`` loaded TOP with an ideal 30 fF where the comparator's input is
41 to 46 fF. It now loads TOP with the comparator and its bias, and the
comparator's other input is a second TOP with its own array (every plate at
VCM) and its own top reset, as in the core. CLKC runs through both frames
from an inverter on CLK and a buf_2 with 5 fF of wire, so every strobe and
every equaliser pulse falls where the core puts them.

What was seen
-------------

With the measurements unchanged (TOP alone, settling read up to the next DAC
edge), ``signoff sim signoff/mbascal.toml dac_settle -j 3 --out
build/sim/dac_after`` (2026-12-24, uncommitted tree on top of 8f1cd93, with
the input pair then at 48 um) missed both rows at every corner, 19.5 to
22.9 ns. The strobe half a cycle after each move kicks both floating TOP
nodes by 2 to 3.5 mV, mostly common mode, and TOP alone took 4 ns to come
back within a quarter of a raw LSB (tt: TOP +3.4 mV and the other input
+1.9 mV at 0.4 ns after the strobe).

Fix
---

The bench reads TOP against the other input, since the comparator decides on
the difference, and each settling window ends 0.1 ns before the strobe that
follows the move, where the final value is also read. The LSB sizes still
come from the values before the next edges. The drift figure covers the last
5 ns before the strobe.

Figures
-------

``signoff sim signoff/mbascal.toml dac_settle`` (2026-12-24, extracted
array, schematic drivers and comparator):

==========  =====================  ====================  =====================  ====================
Corner      reference, 30 fF       vcm, 30 fF            reference, comparator  vcm, comparator
==========  =====================  ====================  =====================  ====================
tt          1.82 ns                4.40 ns               5.49 ns                11.42 ns
slow_cold   2.73 ns                5.20 ns               9.75 ns                7.88 ns
fast_hot    1.51 ns                4.31 ns               3.77 ns                7.57 ns
==========  =====================  ====================  =====================  ====================

The 30 fF columns are ``--out build/sim/dac_before`` on tree 8f1cd93, and the
comparator columns ``--out build/sim/dac_final`` on the uncommitted tree on
top of 8f1cd93 with the committed comparator. Each run of three corners took
about 2 CPU minutes.

What is left
------------

- vcm_settling keeps 0.6 ns of its 12 ns at tt. The equaliser's release
  after the edge lets the preamp output swing to the new residue, and that
  swing couples back onto TOP through the input pair for several ns.
- With a 48 um input pair this coupling doubled, and reference_settling
  missed (13.5 ns at slow_cold), see the design note "Preamp tail at a high
  input common mode".
