Calibration engine over its transistor budget
=============================================

The calibration engine may add at most 1500 transistors to the sequencer's
kit-cell netlist, because every cell is simulated on transistors in
``whole_tt``. It adds 2204.

What was seen
-------------

``make rtl`` (kit-cell netlist from ``rtl/write_spice.py``, 2026-12-24)
printed ``transistors = 3628`` in 365 cells before the engine and
``transistors = 6530`` in 638 cells for its first working version. Enable
multiplexers on the engine's registers gave 60 ``sg13g2_mux2_1`` cells.

Cause
-----

The first version had 31 flip-flops of its own: eleven for alpha, six for
P, six for the first frame's code of a pair, seven for the frame state and
one more accumulator bit. At 32 transistors each they took 992 of the 1500.
The rest is logic around the shared accumulator: an undoubled base for the
sums and a held divisor (about 300 transistors in a trial without it), the
preset path with its negation (about 100 for the negation alone) and the
sums' operand and window logic.

Fix
---

- The registers that load rarely (alpha and P) sit behind their own clock
  gates in place of enable multiplexers.
- The first frame's code of a pair is shifted into the alpha register,
  which is idle until the division, in place of a register of its own.
- The high field starts at 128 - 192, so the width check is one comparison
  with 72 and the divisor is wired from the field.
- cal_on is decoded from the frame state, and ALPHA_OUT and OFFSET_OUT are
  selected with AND-OR gates, since the found values stay zero with CAL_EN
  low.

``make rtl`` then printed ``transistors = 5832`` in 577 cells, with 25
flip-flops of the engine's own.

What is left
------------

The engine is 704 transistors over its budget. Trials that removed one
piece at a time moved the count by up to 60 transistors in either direction
for the same logic, because ABC maps the whole design again, so small
savings can't be judged one at a time.

The DOUT register is the one large piece that could go, since DOUT need
only be valid in the cycle of DOUT_VALID. A trial that dropped it from the
6110-transistor version gave 5776 (334 fewer). The word's inputs would then
also have to hold through cycle 1, which that trial did not do, and DOUT
would change between words.

An area script for ABC (``dc2; dch -f; map -a``) took another 106
transistors off the 6110-transistor version in a trial, and netlist_tb still
passed, but it maps the DAC outputs as a NOR of two inverted flip-flop
outputs, so it is not adopted.
