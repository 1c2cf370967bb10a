Model: DNL over the TOPL parasitic
==================================

``make model_cp`` (model with the extracted array, tt, 2026-12-24, record
"DNL of the model over the TOPL parasitic") fails 4 of its 15 cases. With
Cp of 0.5 Cu added on TOPL and a calibration 0.3 code high, 7 codes are
missing. At 1.0 Cu and 0.3 code low, and at 2.0 Cu with no error or 0.3
code high, the DNL reads 0.94 LSB.

Cause
-----

Each unit of Cp raises w by Cp/Ca, about 0.8 code a Cu, so the fractional
part of w leaves the window of 0.7 to 0.95 where a calibration error of
0.3 code keeps every MSB transition code between 0.8 and 1.1 LSB wide. It
reads 0.22 at 0.5 Cu, 0.61 at 1.0 Cu and 0.41 at 2.0 Cu. At 1.5 Cu it
reads 0.01, and all three cases pass there.

Fix
---

None in the model. The drawn array's Ca is placed on the extraction, which
already holds every TOPL parasitic, and the rows w_fraction and w_limit of
the array's configuration hold w at every corner.

What is left
------------

A parasitic on TOPL outside the extraction of 0.5 Cu (about 12 fF) or more,
with the worst calibration error, breaks the DNL limit. Any change of the
wiring around TOPL needs the ``weights`` bench rerun.
