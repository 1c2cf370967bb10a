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
   * - Input common mode
     - 0.37 V or above. TOP's common mode moves against the input's by 0.88
       of its change, and below 0.37 V at the pins the preamp tail keeps
       less than 50 mV above its saturation voltage at slow_cold. Every
       figure below is simulated at 0.40 V; a higher common mode lowers
       TOP's and adds tail margin, but the comparator's other figures were
       not simulated there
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
4c22674 (2026-12-24, ``signoff run signoff/mbascal.toml``, SIGNOFF OPEN with
two of the project's own rows unmet, below). The source says whether the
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
   * - 32 / w of the model's weights, the extracted array as the core
       loads it (own row ``lsb_weight``)
     - at least 1.0
     - 1.1931
     - 1.1942
     - 1.1917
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
     - 127.7 uA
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
w of 26.839, 26.812 and 26.868 (LSB16's weight of 16.016 to 16.017 codes
plus the step) read from the residues at the calibration strobes. The model's ramp at that alpha and P has a DNL of
0.437 LSB and no missing code at every corner. The comparator keeps at most
4.4 uV of its last decision (slow_cold, -40 C, after a full-scale input)
with TOP driven through 500 ohm.

Front end on its real loads
---------------------------

These benches load the comparator and the sampling front end as the core
does: the comparator with its bias on two floating top plates fed only
through the extracted arrays and the real drivers (``floating_top``), the
comparator and a second array on TOP in ``dac_settle`` and ``sample_ron``,
and both bootstraps, sample switches, arrays and top resets sampling a
moving input through 25 ohm a side (``front_end``). Each figure is the worst
over -40, 27 and 105 C where the bench runs at three temperatures, from the
same clean-clone run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source, bench
   * - Kickback, charge a decision leaves on a floating TOP
     - at most 0.1 LSB
     - 0.0004 LSB
     - 0.0005 LSB
     - 0.0003 LSB
     - extracted array, ``floating_top``
   * - Memory on a floating TOP, after one, 16 and full-scale codes
     - at most 25 uV
     - 18.3 uV
     - 4.2 uV
     - 63.3 uV (unmet)
     - extracted array, ``floating_top``
   * - Preamp tail margin at 0.45 V common mode
     - at least 50 mV
     - 182.4 mV
     - 27.1 mV (unmet)
     - 338.7 mV
     - schematic, ``comparator_noise``
   * - THD of the held charge, -1 dBFS at 937.5 kHz, 32 frames
     - at most -66 dBc
     - -113.5 dBc
     - -104.5 dBc
     - -116.3 dBc
     - extracted array, ``front_end``
   * - Sample switch gate oxide (gate to channel while on)
     - at most 1.65 V
     - 1.31 V
     - 1.31 V
     - 1.34 V
     - schematic, ``sample_ron``
   * - VG's boost, SAMPLE rising in 0.15 ns against 0.42 ns
     - at most 5 mV
     - 0.35 mV
     - 1.76 mV
     - 0.04 mV
     - schematic, ``sample_ron``
   * - TOP after an MSB16 step, to a quarter raw LSB
     - at most 12 ns
     - 5.49 ns
     - 9.75 ns
     - 3.77 ns
     - extracted array, ``dac_settle``
   * - TOP after the move to VCM, to 1 LSB
     - at most 12 ns
     - 11.44 ns
     - 7.83 ns
     - 7.57 ns
     - extracted array, ``dac_settle``

The memory on a floating TOP misses only after a full-scale residue at
fast_hot (25.8 uV at 27 C, 63.3 uV at 105 C). The low top plate then sits
about 0.05 V above VSS, and the input pair's gate tunnelling current and,
at 105 C, the top reset's leakage discharge it. In a conversion this is
about 0.02 LSB, and the calibration's residues stay within about 10 mV of
VCM, where neither current matters. The tail margin holds 50 mV at
slow_cold only up to about 0.425 V at TOP, which is why the input common
mode must be 0.37 V or above. Both are listed in ``signoff/pending``.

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

Records outside CI, whose files name their runs: the model's calibration
error over 200 noise seeds, 0.21 to 0.26 code at the 99.7th percentile
(``doc/records/model_cal.rst``, tree 7328196, with the comparator's
equaliser), the model's DNL over the TOPL parasitic at the calibration's own
error range, where four of 15 cases miss 0.7 LSB (``doc/records/model_cp.rst``,
tree 7328196), and its Monte Carlo of the kit's MIM mismatch over 200 seeds
(``doc/records/model_mc.rst``, tree fdc332e, before the equaliser), whose DNL yield is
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
     - about 6500 um2
     - estimated, not drawn: two 14 x 14 um bootstrap capacitors with
       their plate margins (460 um2), the comparator's poly resistors
       (about 600 um2), and 836 transistors and the 25 kit buffers' 250 at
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
