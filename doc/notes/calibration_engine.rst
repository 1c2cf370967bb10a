Calibration engine in the sequencer
===================================

The sequencer measures w and the comparator offset o after reset, presets
the LSB array against o in every input frame and corrects the LSB array's
gain with alpha = 32 / w. The engine reuses the correction's accumulator
for its sums and for the division, so its own state is small: the frame
counters, P and alpha.

Sequence
--------

With CAL_EN high at the release the frames run as below. With CAL_EN low
the first frame is already an input frame, with ALPHA_IN and the preset of
OFFSET_IN.

==========  ==============================================================
Frames      Content
==========  ==============================================================
4           hold-off (64 cycles): SAMPLE low, TOPRST high, no CLKC, no move
8 or more   calibration pairs, each an A frame and a B frame, until four
            pairs are accepted
1           divider frame: an input frame with the preset, word dropped
all later   input frames, CAL_DONE high, words with the found alpha
==========  ==============================================================

A pair with a code at +31.5 or -31.5 in either frame is repeated. When the
fourth pair is accepted with 16 w outside 384 to 528, the next frame starts
the calibration again at its first pair. A DEC stuck at either level makes
every pair hit the window, so CAL_DONE stays low and no word is put out.

Calibration frame
-----------------

SAMPLE stays low, so every bottom plate is at VCM and the input is not used.

=============  =============================================================
Time (cycles)  Event (frame A, with frame B in parentheses)
=============  =============================================================
0 to 4.5       TOPRST closed, LSB16 on UP_L[4] (DN_L[4]), the rest at VCM
4.5            TOPRST opens
5.5 to 9.5     decisions s0 to s4, not used; the MSB array stays at VCM
10.0           LSB16 to VCM, MSB1 to UP_M[0] (DN_M[0]) until the frame ends
10.5 to 15.5   decisions s5 to s10, and the LSB array moves as in conversion
16.0           sums updated, LSB array set for the next frame
=============  =============================================================

The residue is 16 - w + o in frame A and w - 16 + o in frame B, in
LSB-array codes.

Sums and division
-----------------

Each frame's code is read at the edge that ends it as six bits b, s5 to s10
with 1 for DEC high, so 2c = 2b - 63. The accumulator is split into two
fields with the carry between them cut:

==========  ====================  ===========  ============
Field       Sum over the pairs    Start value  At the end
==========  ====================  ===========  ============
18:10       b_B - b_A             -64          8 w - 192
9:0         b_A + b_B             7            8 o + 259
==========  ====================  ===========  ============

Frame A adds its b to the low field and subtracts it from the high field.
Frame B adds its b to both, unless one of the pair's codes hit the window;
if only frame B hit, the first frame's b is taken back out. That b is
shifted from DEC into the alpha register, which is idle until the division
and shifts it out again there. ALPHA_OUT therefore shows working values until
CAL_DONE rises. The window is accepted when the high field lies between 0 and 72,
which is 16 w from 384 to 528, and the divisor d = 8 w then follows from the
field by wiring.

P comes from the low field in the same edge, as floor((field - 256) / 8),
plus one for a negative tie. That rounds every tie toward zero, and the size of P is
31 or less for any accepted pair.

The divider frame runs a non-restoring division on the low field, offset by
512 so that its sign is its top bit, with the high field held as d. It
divides 2^18 + floor(d / 2) by d in eleven steps at the edges ending cycles
0 to 10, which gives alpha x 1024 = 2^19 / (16 w) rounded to the nearest
code. The window bounds the quotient to 993 to 1365, so it always fits
ALPHA_OUT's eleven bits. The accumulator is back in conversion use from
cycle 11, so the divider frame's word is dropped and the next frame is the
first with a word.

Output word
-----------

DOUT has no register of its own. It is the clamped word, formed from the
accumulator and the MSB array's decisions s0 to s4, and both hold from the
edge that ends cycle 15 to the edge that ends cycle 0 of the next frame.
DOUT_VALID is one flip-flop, set at the edge that ends cycle 15 of an input
frame other than the divider frame.

======================  ===============================================
Signal                  Timing
======================  ===============================================
DOUT_VALID              high for cycle 0 of the frame after the sample
DOUT                    the word while DOUT_VALID is high, changes in other cycles
======================  ===============================================

The chip's logic must take DOUT at the rising edge that ends the DOUT_VALID
cycle. DOUT changes a clock-to-output delay after that edge, as any
registered output would. While reset is held DOUT shows 16, since the
accumulator and the decisions are cleared.

Preset
------

The LSB array's flip-flops now drive UP_L and DN_L directly, because they
hold the preset during tracking. At the edge that ends a frame they load the
state for the next frame: code -P for an input frame, LSB16 for a
calibration frame, nothing in the hold-off. They return to VCM at 5.0 in an
input frame and at 10.0 in a calibration frame. While reset_n is low they
load the same way, so with CAL_EN low the first frame tracks with its
preset.

Gating and timing
-----------------

The engine's registers sit on three latch-based clock gates: the frame
state (open in reset, hold-off, calibration and the divider frame), alpha
(the last six cycles of every A frame and the eleven division steps) and P
(one edge). With CAL_EN low every gate is closed after the release, so in
``whole_tt`` only the added logic around the accumulator switches.

DEC at 15.5 now also decides, within the same half cycle, the window, the
sums, the width check, P and the next frame's LSB state. That path is longer
than the accumulator's alone and is the one to watch in the flow's setup
check.

Results
-------

``make rtl`` on 2026-12-24 gave 557 kit cells and 5096 transistors, against
365 cells and 3604 + 24 = 3628 transistors for the sequencer before the
engine (the 24 are the buffers on OFFSET_OUT). The sequencer has 72
flip-flops and 3 latches. Before DOUT lost its register and the mapping
went to area the count was 5832 in 577 cells. The design note "Calibration
engine over its transistor budget" lists each step.

``make rtl_tb`` and ``make netlist_tb`` on 2026-12-24 (RTL and the
5096-transistor kit-cell netlist in Icarus, with a behavioural stand-in for
the analog side and no noise) both printed ``checks = 494716``,
``words = 7378`` and ``failures = 0``. The testbench reads each word in
cycle 0, checks that it holds through that cycle and compares it with the
reference word, and the divider frame must give no DOUT_VALID.
``make logic_reset`` printed ``unknown_outputs = 0``.

The calibration cases printed:

=====================  ==========  ============  =====
Case                   o (codes)   ALPHA_OUT     P
=====================  ==========  ============  =====
w = 26.8, o = 0        0.000       1237          0
w = 26.8, +8 mV        8.500       1214          8
w = 26.8, -8 mV        -8.500      1214          -8
w = 32, +8 mV          10.500      1024          10
w = 32, -8 mV          -10.500     1024          -10
tie at +9.5 codes      9.500       1214          9
tie at -9.5 codes      -9.500      1214          -9
=====================  ==========  ============  =====

Without noise every pair gives the same codes, so w is found on a grid of
half a code, and w = 26.8 reads as 26.5 or 27.0 depending on o. Words stayed
within one code of the ideal in every case.

What is left
------------

The engine adds 1468 transistors against the 3628 before it, within the
budget of 1500. On the same area mapping the sequencer without the engine
has 3546, so like for like the engine is 50 over. The flip-flops take 800
of its share, and the largest pieces of logic are the accumulator's second
base and the preset path with its negation. ``whole_tt`` has not been run
on this netlist, and no timing check covers it, since the flow maps the RTL
with its own synthesis.
