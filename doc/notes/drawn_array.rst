Drawn bridge array
==================

Both sides instantiate one drawn ``cdac`` cell, written by ``layout/cdac.py``
from the kit's cmim PCells (``make layout``, GDS in ``build/layout/``). Each
unit is its own 4 x 4 um cap_cmim and Ca is one cap_cmim of 4.48 x 4.48 um.
The cell measures 69.25 x 65.45 um (4532 um2).

.. image:: ../cdac_layout.png

Floorplan
---------

- The MSB array (left) and the LSB array (right) are each 4 columns by 8 rows
  at a 6 um pitch, common-centroid about their own centre. Every unit has its
  partner at the point mirrored about that centre, and MSB1 and the sampling
  unit (LSB1 and the termination) are each other's partner.
- Ca sits in a centre column between the two arrays, at their vertical
  centre. Its top plate is on TOP and its bottom plate on TOPL.
- A ring of dummy units surrounds both arrays. Both plates of every dummy are
  on VSS (Metal5 and TopMetal1 rings tied by TopVia1), so LVS drops them.
  ptap ties under the side, top and three bottom dummies connect the ring to
  the substrate, so every capacitance to substrate lands on VSS.
- Top plates are joined by one TopMetal1 strap a row, which crosses the
  column gaps only, and by a TopMetal2 bar over the middle column gap of each
  array. The two middle MSB straps run on into Ca's top plate. The two middle
  LSB straps reach Ca's bottom plate through a Metal5 tab with TopVia1s on the
  LSB side of Ca.
- Every bit has a Metal4 line under each column that holds it, tapped by Via4
  under each of its units. The lines run down under the bottom dummies to
  Metal3 buses below the ring, where the ports BM4 to BS and BL4 to BT are
  labelled. No line passes under the other array, and TOPL comes near an MSB
  line only where Ca's bottom plate faces the innermost MSB column.

Parasitics
----------

From ``signoff extract signoff/cdac.toml cdac`` (Magic, C only, 2026-12-24):

=======================  ==========  ===================================
Capacitance              Extracted   Where it lands
=======================  ==========  ===================================
TOP to VSS               11.8 fF     1.5% of the array, attenuates input and DAC alike
TOPL to VSS              12.4 fF     raises w by about 0.4 code, which alpha corrects
TOP to TOPL              1.16 fF     in parallel with Ca, counted in its size
each line to its own     0.61 to     top-plate strap over each unit's Metal5 margin
top-plate net            0.70 fF a unit
BM4 to TOPL              0.36 fF     Ca's bottom plate beside MSB16 units
BL4 to TOP               0.012 fF    strap ends near the innermost LSB column
=======================  ==========  ===================================

The wiring to the own top-plate net is about 0.61 fF a unit for the 16 and 8
unit bits and 0.70 fF for the single units (MSB1, sampling unit, LSB1 and
termination), so the single units weigh about 0.37% more than an MSB16 unit.
The cause is not isolated. Three trial drawings, each extracted once, did
not remove it: straps down the columns instead of along the rows, the order
of the lines under a column reversed, and a grounded Metal5 strip in every
row gap (single units 0.69 fF, MSB16 units 0.60 fF). Running every line up
to the top row raised the single units to 0.77 and 0.82 fF.
In the array's weights this is under 0.1 output LSB at any MSB transition.

Weights, w and alpha
--------------------

The ``weights`` bench takes every line's small-signal ratio dv(TOP)/dv(line)
at 1 MHz on the extracted array, loaded by the comparator with its bias, both
open top resets and 5 fF of wire on TOP. Its post script gives w as the
sequencer reads it, 16 plus the MSB1 step minus the LSB16 step in LSB-array
codes, and the DNL after calibration from these weights, the worst over every
calibrated w on the 1/8-code grid within 0.3 code of w. Results of
``signoff run signoff/cdac.toml`` on 2026-12-24 (extracted layout):

================  ========  ========  ==========  ============  ========
Corner            w         alpha     MSB16       LSB16         DNL
================  ========  ========  ==========  ============  ========
tt                26.821    1.1931    427.84      16.018        0.422 LSB
slow_cold         26.795    1.1942    427.54      16.016        0.422 LSB
fast_hot          26.853    1.1917    428.21      16.019        0.422 LSB
================  ========  ========  ==========  ============  ========

MSB16 and LSB16 are in LSB-array codes. The fractional part of w stays
between 0.795 and 0.853, inside its 0.7 to 0.95 window. The DNL is that of
the fine-level grid of an ideal array (0.406 LSB) plus 0.016 LSB from the
drawn weights.

``mbascal/netlist.py`` solves the charge balance of TOP and TOPL from the
same extracted netlist and agrees with an ngspice AC run of the bare array
to 2e-8 in every weight. Without the comparator and the resets it gives
w = 26.734 at tt, 26.715 at slow_cold and 26.758 at fast_hot, which is the
step that ``whole`` prints and sets ALPHA_IN from.

Planted fault
-------------

``tests/faults/ca_short_side.patch`` draws Ca 20 nm short of its side. LVS
takes it within its 1% size tolerance, w rises to 27.02 to 27.07 and the
``w_fraction`` row fails at every corner, while the DNL row still passes
(0.422 LSB).
