Pins beside the core ring
=========================

The stock IHP floorplan keeps a core margin of 17.5 um and draws a
TopMetal1 and TopMetal2 ring 4.5 um outside the core, two 5 um rings with
2 um between them. The Metal1 rails run out to the ring, and their via
stacks to TopMetal1 land on every layer in between.

What was seen
-------------

The second run of ``python3 flow/run.py`` (2026-12-24) left the detailed
router in its stubborn-tile iterations with two violations that it could
not remove. Its report ``5_route_drc.rpt-20.rpt`` listed

::

   violation type: Metal Spacing
       srcs: net:DN_M[2] net:VDD
       bbox = (168.5600, 83.0600) - (168.7400, 83.1400) on Layer Metal3
   violation type: Metal Spacing
       srcs: net:CLK net:VDD
       bbox = (168.5600, 30.1400) - (168.7400, 30.3400) on Layer Metal3

The die was 169.77 um wide. The run was stopped after 27 iterations.

Cause
-----

The outer ring ends 16.5 um outside the core, 1 um inside the die edge.
The pins on Metal3 sit at the die edge, so a pin beside a via stack of the
ring is closer than the Metal3 spacing. The first run had placed no pin
there and routed clean, so the result depended on where the pins fell.

Fix
---

``CORE_MARGIN = 20`` in ``flow/config.mk`` leaves 3.5 um between the ring
and the die edge. The next run, still with the stock tracks and synthesis
for speed, routed with no violation after three iterations, and the die
grew from 28820 um2 to 30543 um2.

What is left
------------

Nothing in the flow keeps pins away from the ring other than this margin.
A grid of our own, or pins placed by hand, would allow a smaller die.
