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
     - alpha in use; while a calibration runs it shows working values,
       and is valid once CAL_DONE is high
   * - OFFSET_OUT[5:0]
     - out
     - preset code in use, valid once CAL_DONE is high when calibrating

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
holds LSB16 at the reference that MSB1 then moves to. At cycle 6.0 LSB16
returns to VCM and MSB1 moves, and the LSB array converts the difference of
the two steps plus the comparator's offset with decisions s5 to s10 at 6.5
to 11.5. At 12.0 the P side's termination unit moves half a code against
s10, and s11 at 12.5 reads each code to a quarter code,
c = 16 s5 + 8 s6 + 4 s7 + 2 s8 + s9 + s10/2 + s11/4. Four pairs of frames
(one up, one down) give w, the MSB1 step in LSB-array codes, and the offset
o. A pair with a code at the window's edge (±31.25 or beyond) is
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

Results
-------

Every figure below comes from the clean-clone run of ``.ci/run`` on tree
398ce5a (2026-12-24, ``signoff run signoff/mbascal.toml``, SIGNOFF PASS). The source says whether the
figure comes from the real-number model, from transistors with the
extracted array (every other block schematic, with estimated wire loads) or
from the schematic alone. The corners are tt (tt, 1.2 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs
passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source, bench
   * - SNDR, -1 dBFS at 999.3 kHz, after calibration
     - at least 56 dB (59 stretch)
     - 58.54 dB
     - 58.74 dB
     - 58.33 dB
     - model, ``model``
   * - DNL after calibration, worst of nominal and ±8 mV offset
     - at most 0.7 LSB
     - 0.437 LSB
     - 0.437 LSB
     - 0.437 LSB
     - model, ``model``
   * - Missing codes after calibration
     - 0
     - 0
     - 0
     - 0
     - model, ``model``
   * - DNL without calibration (alpha 1, no preset)
     - printed
     - 1.0 LSB
     - 1.0 LSB
     - 1.0 LSB
     - model, ``model``
   * - Alpha of the model's noiseless calibration, lowest of nominal and
       ±8 mV offset (own row ``lsb_weight``)
     - at least 1.0
     - 1.1963
     - 1.1963
     - 1.1855
     - model, ``model``
   * - Alpha found by the model's calibration with noise
     - printed
     - 1.1963
     - 1.1963
     - 1.1963
     - model, ``model``
   * - Calibration frames until alpha is held
     - at most 8
     - 8
     - 8
     - 8
     - extracted array, ``whole``
   * - Measured w against w of the loaded array
     - at most 1 code
     - 0.072 code
     - 0.046 code
     - 0.104 code
     - extracted array, ``whole``
   * - Code error, eight DC inputs from -0.75 to +0.75 V
     - at most 2 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - extracted array, ``whole``
   * - Model against transistors, the same inputs
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted array and model, ``whole``
   * - Code error, sequencer as kit cells on transistors
     - at most 2 LSB
     - 0 LSB
     -
     -
     - extracted array, ``whole_tt``
   * - Supply current at 2 MS/s, references excluded
     - at most 400 uA
     - 127.9 uA
     -
     -
     - extracted array, ``whole_tt``
   * - Comparator noise, input-referred, at the corner's temperature
     - at most 400 uV rms (250 stretch)
     - 171.4 uV
     - 141.5 uV
     - 207.1 uV
     - schematic, ``comparator_noise`` (estimate from .noise)
   * - Comparator offset, mean ± 3 sigma of 30 samples
     - within ±8 mV
     - -5.14 to +5.32 mV
     -
     -
     - schematic, ``comparator_offset``
   * - Bias start-up after the supply ramp
     - at most 2 us
     - within 0.064 us at every corner
     -
     -
     - schematic, ``startup``

The noise figures are those that the model bench read from
``comparator_noise`` at each corner. On transistors the calibration found
w = 26.749 at every corner (alpha 1.1963, P = 0), against the circuit's own
step of 26.822, 26.796 and 26.852 read from the residues at the
calibration strobes. The model's ramp at that alpha and P has a DNL of
0.437 LSB and no missing code at every corner. The comparator keeps at most
4.4 uV of its last decision (slow_cold, -40 C, after a full-scale input).

The logic was checked by the self-checking testbench around the model
(bench ``logic``, no failures at Cp of 0 and 6.4 Cu and over w from 24 to
32 in 1/16 code at 0 and ±8 mV, with the calibrated w within 1/4 code),
the reset test (no unknown output) and the stock OpenROAD flow (bench
``flow``: 976 cells, no routing violation, setup slack 3.094 ns at the slow
Liberty corner, hold slack 0.099 ns at the fast one, 5% derate).

The drawn array, from ``signoff run signoff/cdac.toml`` (extracted layout,
loaded as in the core), has w of 26.821, 26.795 and 26.853 at tt,
slow_cold and fast_hot, and a DNL of 0.422 LSB after any calibration within
±0.3 code of w.

Records outside CI, whose files name their runs (tree fdc332e, before the
comparator's equaliser): the model's calibration error over 200 noise seeds,
0.24 to 0.28 code at the 99.7th percentile (``doc/records/model_cal.rst``),
the model's DNL over the TOPL parasitic at the calibration's own error range
(``doc/records/model_cp.rst``), and its Monte Carlo of the kit's MIM
mismatch over 200 seeds (``doc/records/model_mc.rst``), whose DNL yield is
87.5% against 0.7 LSB (95.5% for an ideal bridge) and SNDR yield 100%
against 56 dB, because the MSB array's mismatch is not calibrated. On transistors, ``whole`` on a comparator
mismatch sample with 3.7 mV of offset calibrated to P = +4 and converted every
input within 1 LSB (``doc/records/offset_crossing.rst``).

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Bridge arrays, two ``cdac`` cells of 69.25 x 65.45 um
     - 9064 um2
     - drawn, the cell's bounding box from ``signoff run signoff/cdac.toml``
   * - Sequencer, 905 cells
     - 23297 um2 core, 37731 um2 with the flow's margins
     - placed and routed, bench ``flow``
   * - Bootstraps, drivers, comparator, bias, top resets and buffers
     - about 6300 um2
     - estimated, not drawn: two 14 x 14 um bootstrap capacitors with
       their plate margins (460 um2), the comparator's poly resistors
       (about 600 um2), and 791 transistors and the 25 kit buffers' 250 at
       about 5 um2 each with their wiring
   * - Macro
     - about 0.039 mm2 without the flow's margins
     - sum of the above, partly estimated

Plots
-----

.. figure:: model_spectrum.png

   Output spectrum of the model at tt after calibration, 8192-point sine at
   -1 dBFS (``make plots``).

.. figure:: model_dnl_inl.png

   DNL and INL against code of the model at tt after calibration, from a
   ramp with 16 points a code and noise off (``make plots``).

.. figure:: cdac_layout.png

   One side's drawn bridge array (``make layout_picture``).
