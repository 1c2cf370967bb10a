mbascal datasheet
=================

mbascal is a 10-bit, 2 MS/s differential SAR ADC hard macro in IHP SG13G2
for the telemetry path of a power-management chip. It samples the input on
the bottom plates of two bridge capacitor DACs and resolves eleven raw
decisions with Vcm-based switching. The attenuation capacitor of each bridge
is drawn about 20% above its ideal 32/31 units, so the LSB array never weighs
less than ideal, and the macro measures the LSB array's gain factor alpha and
the comparator's offset itself at start-up. Alpha multiplies the LSB array's
bits before the word is rounded to 10 bits, and the offset is cancelled by
presetting the LSB array while the input is tracked.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - References VREFP, VCM, VREFN
     - 0.8 V, 0.4 V, 0 V from the system; their current is not supply current
   * - Input
     - INP and INN each 0 to 0.8 V about a 0.4 V common mode, so full scale
       is ±0.8 V differential and 1 LSB is 1.5625 mV
   * - Clock CLK
     - 32 MHz, 16 cycles a conversion (2 MS/s)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREFP, VCM, VREFN
     - reference
     - 0.8 V, 0.4 V and 0 V
   * - INP, INN
     - analog in
     - differential input, sampled at cycle 4.5 of each frame
   * - CLK
     - in
     - 32 MHz
   * - RST_N
     - in
     - asynchronous assert, release synchronised to CLK
   * - CAL_EN
     - in
     - taken when reset releases: high calibrates, low takes ALPHA_IN and
       OFFSET_IN
   * - ALPHA_IN[10:0]
     - in
     - alpha with 10 fraction bits (1.0 is 1024), used with CAL_EN low
   * - OFFSET_IN[5:0]
     - in
     - signed preset code P (two's complement), used with CAL_EN low
   * - DOUT[9:0]
     - out
     - offset binary word, one a frame
   * - DOUT_VALID
     - out
     - high in cycle 0 of the frame after the sample; DOUT is valid only
       while it is high and is taken at the rising CLK edge that ends it
   * - CAL_DONE
     - out
     - high once a calibration has finished and its alpha is in use
   * - ALPHA_OUT[10:0]
     - out
     - alpha in use
   * - OFFSET_OUT[5:0]
     - out
     - preset code in use

Conversion timing
-----------------

A frame is 16 cycles of CLK (500 ns). Decisions are strobed on falling CLK
edges and the DAC moves on rising edges.

.. list-table::
   :header-rows: 1

   * - Time (cycles)
     - Event
   * - 0 to 4.5
     - track: the 32 TOP units follow the input, TOP held at VCM, the LSB
       array held at the state of code -P
   * - 4.5
     - TOPRST opens (sampling instant)
   * - 5.0
     - sample switches open, every bottom plate to VCM
   * - 5.5 to 15.5
     - decisions s0 to s10, the DAC moves on the rising edges from 6.0
   * - 16.0 (cycle 0 of the next frame)
     - DOUT_VALID high for one cycle with the word

The first frame starts at the second rising CLK edge after RST_N rises. The
word is

    D = 32 M + alpha c,  DOUT = clamp(floor((D + 1024)/2 + 1/2), 0, 1023)

with M = 16 s0 + 8 s1 + 4 s2 + 2 s3 + s4 and c = 16 s5 + 8 s6 + 4 s7 +
2 s8 + s9 + s10/2, each s being +1 or -1. Codes 0 and 1023 are reached for
every alpha of 1 or more.

Calibration and use
-------------------

With CAL_EN high when RST_N is released, the macro waits 64 cycles for its
bias and then calibrates with the input unused. Each calibration frame
holds LSB16 at the reference that MSB1 then moves to, so the LSB array
converts the difference of the two steps plus the comparator's offset. Four
pairs of frames (one up, one down) give w, the MSB1 step in LSB-array codes,
and the offset o. A pair with a code at the window's edge (±31.5) is
repeated, and a w outside 24 to 33 starts the calibration again. Alpha =
32 / w is divided out during the next frame, whose word is dropped, and
CAL_DONE then rises. From then on ALPHA_OUT shows alpha and OFFSET_OUT the
preset code P, which is o rounded to a whole code with ties toward zero.
Without repeats the calibration takes four hold-off frames and eight
calibration frames, and the first word comes 14 frames (7 us) after the
release.

The offset is cancelled in the analog domain. In every input frame the LSB
array is held during tracking at the state of code -P and released with the
MSB array at cycle 5.0, which moves TOP by P codes against the offset before
the first decision. At most one LSB-array code (about 0.6 LSB) of offset is
left in the word.

A system that stores ALPHA_OUT and OFFSET_OUT can restart with CAL_EN low and
the stored words on ALPHA_IN and OFFSET_IN. The macro then converts from the
first frame, with the same preset and the same words as after a
calibration. ALPHA_IN and OFFSET_IN must be static while RST_N is high.

The following are defined:

- CAL_EN is taken only when reset releases. A change while running has no
  effect until the next reset.
- A reset at any time, in calibration or in a frame, clears CAL_DONE and
  starts again.
- A comparator stuck at either level puts every calibration code at the
  window's edge, so every pair is repeated, CAL_DONE stays low and no word is
  put out. A word is never put out with an alpha other than the final one.
