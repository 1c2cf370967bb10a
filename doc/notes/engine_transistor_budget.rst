Calibration engine over its transistor budget
=============================================

The calibration engine may add at most 1500 transistors to the sequencer's
kit-cell netlist, because every cell is simulated on transistors in
``whole_tt``. It adds 2482.

What was seen
-------------

``make rtl`` (kit-cell netlist from ``rtl/write_spice.py``, 2026-12-24)
printed ``transistors = 3628`` in 365 cells before the engine and
``transistors = 6530`` in 638 cells for its first working version. Enable
multiplexers on the engine's registers gave 60 ``sg13g2_mux2_1`` cells.

Cause
-----

The engine needs 31 flip-flops of its own: eleven for alpha, six for P, six
for the first frame's code of a pair, seven for the frame state and one more
accumulator bit. At 32 transistors each they take 992 of the 1500. The
rest of the overrun is logic around the shared accumulator: an undoubled
base for the sums and a held divisor (about 360 transistors), the preset
path with its negation (about 270) and the sums' operand and window logic
(about 210).

Fix
---

- The registers that load rarely (alpha, P and the first frame's code) sit
  behind their own clock gates in place of enable multiplexers.
- The high field starts at 128 - 192, so the width check is one comparison
  with 72 and the divisor is wired from the field.
- cal_on is decoded from the frame state, and ALPHA_OUT and OFFSET_OUT are
  selected with AND-OR gates, since the found values stay zero with CAL_EN
  low.

``make rtl`` then printed ``transistors = 6110`` in 593 cells.

What is left
------------

The engine is 982 transistors over its budget. The DOUT register is the one
large piece that could go, since DOUT need only be valid in the cycle of
DOUT_VALID. A trial that dropped it gave 5776 transistors (334 fewer), and
the word's inputs would then also have to hold through cycle 1, which that
trial did not do. It would change DOUT between words. An area script for ABC
(``dc2; dch -f; map -a``) took another 106 transistors off in a trial, and
netlist_tb still passed, but it maps the DAC outputs as a NOR of two
inverted flip-flop outputs, so it is not adopted.
