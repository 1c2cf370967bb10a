Calibration engine over its transistor budget
=============================================

The calibration engine may add at most 1500 transistors to the sequencer's
kit-cell netlist, because every cell is simulated on transistors in
``whole_tt``. After the first round below it still added 2204, and after the
second it adds 1468.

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

First round
-----------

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

That left the engine 704 transistors over its budget. Two trials on the
6110-transistor version had pointed at the rest. Dropping the DOUT register
gave 5776 (334 fewer), and the area script ``dc2; dch -f; map -a`` gave 106
fewer but mapped the DAC outputs as a NOR of two inverted flip-flop outputs.

Second round
------------

We dropped the DOUT register first, then mapped for area. Each attempt was
judged by ``make rtl`` on 2026-12-24 (kit-cell netlist, the engine included),
and a mapping was kept only if every DAC output stayed one gate on
flip-flops and every clock gate stayed an AND of CLK and its latch. Both
were checked by listing the driver of each output and clock pin, and that
driver's inputs, in ``build/rtl/sar_sequencer.json``.

=====================================================  ======  ===========  ==========
Attempt                                                Cells   Transistors  Kept
=====================================================  ======  ===========  ==========
start of this round                                    577     5832
DOUT register and the word flag dropped                554     5458         yes
``dc2; dch -f; map -a`` on the whole design            616     5302         no
the same, DAC output gates mapped on their own         610     5302         no
``dc2; dch -f; amap``, DAC output gates on their own   563     5118         no
the same, gates on CLK also on their own               557     5096         yes
``dc2; dc2; dch -f; amap``, both sets on their own     566     5096         no
``dch -f; amap``, both sets on their own               556     5112         no
frame state in two flip-flops, CAL_DONE as their AND   578     5116         no
preset for the LSB array as AND-OR, not a multiplexer  561     5092         no
word clamp from a 5-bit and a 7-bit sum                567     5146         no
=====================================================  ======  ===========  ==========

- DOUT is now the clamped word itself, taken from the accumulator and s0 to
  s4, which hold through cycle 0 of the next frame. DOUT_VALID is registered
  at the edge that ends cycle 15 of an input frame, so it is high for cycle
  0 after that frame and is still one flip-flop. This removed 11 flip-flops
  (the ten DOUT bits and the word flag) and the load multiplexers.
- The area scripts build UP_M bits as a NOR of two inverted flip-flop
  outputs, and ``amap`` turns each clock gate into a NOR2B on an inverted CLK
  and puts a buffer after the inverter of the falling-edge clock. Both would
  add a gate between a flip-flop and an output or a clock pin, so
  ``rtl/synth.tcl`` now maps the gates on CLK and the drivers of UP_M and DN_M
  in a second, plain ABC pass. After it those gates are as before (AND2 on
  CLK and the latch, NOR2B on CLK for CLKC, one AND per MSB-array output).
- Packing the frame state into two flip-flops saved one flip-flop but cost
  more in decoding, so it was not kept. The last two rows rewrote a piece of
  logic in a form that ABC might map more cheaply. The 4 transistors of the
  AND-OR preset are within the mapping's scatter and rest on P being zero
  until the division, so neither was kept.

The sequencer now has 72 flip-flops and 3 latches, against 83 and 3 at the
start of this round. ``make rtl_tb``, ``make netlist_tb`` and
``make logic_reset`` passed on the kept netlist (see the design note
"Calibration engine in the sequencer" for the figures).

What is left
------------

``make rtl`` prints 5096 transistors in 557 cells, so the engine adds 1468
against the 3628 of the sequencer before it, within the budget of 1500. Part
of that comes from the area mapping, which also takes the sequencer without
the engine (its source before the engine was merged, through the new
``rtl/synth.tcl``) from 3628 to 3546 transistors. On the same mapping the engine adds
1550, which is 50 over.

Trials that change one piece still move the count by up to 60 transistors
either way, so a saving of that size can't be confirmed from one count. The
area mapping may lengthen the DEC path at the edge that ends cycle 15. The
flow maps the RTL with its own synthesis, so its setup check does not cover
this netlist, and ``netlist_tb`` runs the kit cells with zero delays.
``whole_tt`` has not been run on the smaller netlist.
