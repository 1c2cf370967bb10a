Model: the top reset on TOPL
============================

The first model bench took its weights from ``bridge()`` on the extracted
array alone. ``signoff sim`` of the bench at tt (2026-12-24, weights
calibration) printed w = 26.734 and alpha = 1.1973, while the ``weights``
bench of the same extracted array reads w = 26.821 and alpha = 1.1931 at
tt (``signoff run signoff/cdac.toml``).

Cause
-----

The ``weights`` bench loads the array as in the core. The open top reset's
drain junction sits on TOPL and adds to the parasitic there, which raises w
by its capacitance over Ca. The model had left it out, so its alpha was
0.004 high and its calibration would not have read the circuit's step.

Fix
---

The bench runs an AC analysis of ``top_reset`` at the corner and adds its
capacitance on TOPL, and on TOP with the comparator's input and 5 fF of
wire, inside the array's subcircuit before ``bridge()`` solves the weights.
The model now reads w = 26.8213 at tt, equal to the ``weights`` bench.

What is left
------------

The 5 fF of wire on TOP is the core's estimate. It scales every weight
alike and does not move w.
