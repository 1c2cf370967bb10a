Design review
=============

The cases below were worked through the plan's own equations in four
rounds. The first, before design work, gave R1 to R10 and S1 to S3. The
second, after the first circuit, took the offset preset, the drawn array
and the run-time budget and gave R11 to R15. The third took the work after
the specification (the calibration's accuracy, the comparator's memory,
the drawn blocks and the new modes) and gave R16 to R23. The fourth, after
the quarter read, read the rows again and ran the comparator on a floating
top plate, and gave R24 and R25. Each row keeps the
failing case, its severity, the fix taken into the design and the test or
run that covers it. A test that is not built, or a case that misses, is
said so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Calibration preset. Holding LSB16 opposite to the MSB1 step makes
       its release add to the step, so at w = 26.8 the residue is 42.8
       codes and every calibration code saturates; alpha reads 0.674.
     - serious
     - LSB16 is held at the reference that MSB1 moves to, so its release
       lowers TOP by 16 codes and the residue is w - 16.
     - Bench ``logic`` (row logic_bench): calibration on the model at
       Cp = 0 and 6.4 Cu and offsets of 0 and ±8 mV, no code at ±31.5.
       Without noise w lands within a quarter code on the quarter read
       (design note "Calibration: the quarter read"). ``whole`` rows
       calibration_error and model_step at every corner, on transistors,
       against the circuit's own w from the residues of the calibration
       frames (LSB16's measured weight plus the step).
   * - R2
     - Sampling on the LSB array as well gives a gain of (31 + alpha)/32,
       0.6% high: +0.7 V reads 963 instead of 960.
     - serious
     - Only the 32 TOP units sample (MSB array and the sampling unit);
       the LSB array's bottoms sit at VCM while tracking.
     - ``whole`` converts DC inputs out to ±0.75 V against the ideal
       code (row function). The model's slope test in
       ``tests/test_model.py`` holds it within 0.05%.
   * - R3
     - Rounding of the fine levels: at w = 27.49 with a calibration error
       of 0.15 code every MSB transition code is 1.73 LSB wide.
     - serious
     - Ca is sized on the extracted array so that the fraction of w lies
       between 0.7 and 0.95.
     - The unit tests of ``mbascal/linearity.py`` hold the 1.73 LSB
       transition code. Bench ``weights`` places w on the extracted
       array (rows w_fraction and dnl). The record of ``make model_cp``
       (doc/records/model_cp.rst, "DNL of the model over the TOPL
       parasitic"): the model's DNL over Cp from 0 to 2 Cu at the lowest
       and highest error of the model's own calibration over 200 noise
       seeds and at zero. It misses rows cp_dnl and cp_missing_codes in
       some cases with Cp of 0.5 Cu or more, at MSB transition codes. A
       w whose fraction leaves 0.7 to 0.95 does not miss by itself (Cp of
       1.5 Cu meets at every error), so the window is sufficient, not
       necessary. The misses are listed in ``signoff/pending``.
   * - R4
     - An offset left in every word: 8 mV is 5 LSB at every input.
     - serious
     - The calibration measures the offset o. S1 and S2 show that a
       digital subtraction of it breaks the end codes and the DNL, so the
       offset is to be cancelled in the analog domain instead (see S1).
     - Bench ``logic`` at +8 and -8 mV: the offset left after the
       preset within 0.5 LSB, midscale within one code, codes 0 and 1023
       reached. ``make offset_crossing`` (doc/records/offset_crossing.rst):
       ``whole`` on transistors at tt on comparator mismatch samples,
       one with more than 3 mV of offset (design note "Offset preset on
       a comparator mismatch sample").
   * - R5
     - Transmission-gate sample switches at 1.08 V and slow_cold leave a
       band from about 0.42 to 0.63 V where neither device conducts well;
       VCM switches and the top reset have 0.68 V of gate drive.
     - serious
     - Sample switches are NMOS on the side's bootstrapped gate node;
       VCM switches and the top reset are sized for settling at
       slow_cold.
     - Bench ``sample_ron``: on-resistance of each sampling path from 0
       to 0.8 V, and tracking of MSB16 from 0 V and 0.8 V to 0.5 V.
       Bench ``dac_settle``: reference and VCM settling.
   * - R6
     - Calibration before the bias is up: with no tail current alpha
       comes out wrong and CAL_DONE still rises; all frames stuck give
       alpha = 2, which overflows ALPHA_OUT.
     - serious
     - 64 cycles of hold-off after reset; a pair with a code at ±31.5 is
       repeated; a w outside 24 to 33 restarts the calibration; alpha is
       clamped to its format.
     - ``whole`` starts every corner from zero with the bias off and
       calibrates after the hold-off (rows alpha_conversions,
       alpha_step). Bench ``logic``: DEC stuck at either level from the
       release and for the first frame only. ``rtl_tb`` and
       ``netlist_tb``: window repeats and restarts outside 24 to 33.
   * - R7
     - MSB mismatch of 4 x 4 um units gives a midscale DNL sigma of 0.32
       LSB, so 3 to 8% of dice miss 0.7 LSB; no row sees it.
     - serious
     - The budget states it; the model draws the kit's MIM mismatch per
       unit with fixed seeds.
     - The record of ``make model_mc`` (doc/records/model_mc.rst):
       the model's Monte Carlo over 200 seeds with its DNL and SNDR
       yield, each die's worst code, and the DNL yield of an exact
       calibration of each die and of an ideal bridge with the same
       mismatch.
   * - R8
     - ``whole_tt`` with the sequencer as kit cells on transistors costs
       several CPU minutes a frame, so three frames exceed 15 minutes.
     - serious
     - ``whole_tt`` gets 30 minutes, converts two DC inputs in three
       frames, and the DAC state is decoded from the decision register.
     - The first ``whole_tt`` run's CPU time, timepoints and iterations
       are recorded in the design note "Run time of whole_tt".
   * - R9
     - A serial divider finishes alpha around cycle 12 of the first input
       frame, but a word accumulated as decisions arrive needs it at
       cycle 11.
     - minor
     - The sequencer accumulates alpha c during cycles 10 to 15, because
       a multiplier cost 594 cells against 359. The divider runs in the
       first input frame after the calibration pairs, and that frame's
       word is dropped, so every word is formed with the final alpha.
       DOUT_VALID is high in cycle 0 after each frame.
     - ``rtl_tb`` and ``netlist_tb``: no DOUT_VALID for the divider
       frame. Bench ``logic``: the first word after CAL_DONE equals the
       bench's own expectation, and every word carries the final
       alpha.
   * - R10
     - The noise budget left out the TOP attenuation and the
       requantisation of 0.6 LSB fine levels; 58.5 dB is expected, below
       the 59 dB stretch.
     - minor
     - Budget corrected; the stretch row stays printed.
     - Bench ``model``, rows sndr and sndr_stretch at every corner.
   * - S1
     - Subtracting the offset digitally loses end codes. At w = 26.8,
       alpha = 1.194 and -8 mV of comparator offset (o = -9.4 codes), the
       lowest word is D = -992 - 1.194 (31.5 - 9.4) = -1018.4, which
       rounds to code 3: codes 0 to 2 never appear. +8 mV loses 1022 and
       1023.
     - serious
     - During tracking the LSB array is held at the state of code -P,
       P being o rounded with ties toward zero, and released to VCM at
       cycle 5, so the offset is cancelled before s0 and nothing is
       subtracted from D.
     - Bench ``model``: dnl and missing_codes are the worst over the
       nominal offset and +8 and -8 mV, each with its own calibration.
   * - S2
     - A fractional offset correction breaks the transition widths. At
       w = 26.95 measured as 26.75 and o = 0.5, three fine levels near
       midscale (D = -0.90, -0.30, +0.90) all round to 512, a code 1.72
       LSB wide (DNL +0.72), at all 31 MSB transitions.
     - serious
     - Covered by the S1 fix: the correction becomes a whole LSB-array
       code applied in the analog domain. Any digital remainder must be
       rounded to a whole output LSB (an even number of D units).
     - Bench ``model`` at +8 and -8 mV (about nine LSB-array codes each
       way) and the nominal offset.
   * - S3
     - The only start-up run ramps VDD in 1 us; at 1.2 V/us, 50 fF of
       device capacitance injects 60 nA, which can start a bias whose
       start-up branch is weak or miswired. A rail that rises in 10 ms
       injects 6 pA.
     - serious
     - ``startup`` adds a start with VDD already up and the bias nodes
       initialised to the zero-current state, and a 10 ms ramp; its
       figure is the worst of the three.
     - Bench ``startup`` at every corner (rows startup, startup_held,
       startup_slow).
   * - R11
     - With CAL_EN low nothing cancels the offset. A part restarted with
       a stored alpha and 8 mV of comparator offset reads 5.6 LSB high,
       and codes 0 to 5 never appear.
     - serious
     - Ports OFFSET_OUT[5:0] and OFFSET_IN[5:0]. With CAL_EN low the
       sequencer takes ALPHA_IN and OFFSET_IN and presets the LSB array
       exactly as after a calibration.
     - Bench ``logic``: calibrate, restart with CAL_EN low from the
       outputs, the same words at ±8 mV. ``netlist_tb`` runs the same
       restart on the kit-cell netlist.
   * - R12
     - The array's DNL after an exact calibration passes a misplaced w
       (w = 27.49 reads +0.16/-0.43, but 0.15 code of calibration error
       gives +0.73), and Ca at the textbook 32/31 Cu gives w = 32.19,
       which no row catches.
     - serious
     - The array's DNL is the worst over calibrated w on the 1/8-code
       grid within ±0.3 code of the measured w. Own rows on the array
       hold the fraction of w within 0.7 to 0.95 and w at most 31.95.
       The model's own row ``lsb_weight`` holds alpha at 1.0 or more.
     - Bench ``weights`` of ``signoff/cdac.toml`` at every corner (rows
       dnl, w_fraction, w_limit), on ``mbascal/linearity.py`` whose unit
       tests hold the 0.73 LSB case. The planted fault ca_textbook (Ca at
       the textbook 32/31 Cu in the drawn array and the schematic) fails
       the model's own row ``lsb_weight``.
   * - R13
     - Run time with calibration. Ten more frames take ``whole`` to 25
       to 27 minutes a corner, and a calibration engine of about 2300
       transistors takes ``whole_tt`` past its 30 minutes.
     - serious
     - ``whole`` starts from zero state with the bias off and is the
       transistor case of R6. The analog device count comes down by a
       third, to about 850, by sharing the drivers' repeated logic. The
       engine reuses the correction's accumulator and adds at most 1500
       transistors.
     - Device count, CPU time, timepoints and iterations of ``whole``
       before and after the driver change in the design note "DAC drivers
       with shared sampling logic", and with the calibration in the
       design note "Run time with the calibration engine"; the engine's
       count in the design note "Calibration engine over its transistor
       budget"; the clean-clone CI time at each landing.
   * - R14
     - The remainder after the preset is up to one code, not half,
       because o falls on a half-code grid in noiseless runs, and a tie
       can round either way in the RTL and the model.
     - minor
     - The remainder is budgeted at one code. The tie rule (toward zero)
       is defined once. The model's agreement pass runs without noise.
     - ``preset_code`` in ``mbascal/linearity.py`` and its unit test of
       ties. Bench ``logic``: o at ±9.5 codes gives P = ±9. ``whole``
       row agreement (agree_lsb) against the model without noise.
   * - R15
     - The preset's sign was stated two ways. Holding the array at
       +round(o) doubles the offset (10.7 LSB at 8 mV).
     - minor
     - The LSB array is held at the state of code -round(o), each bit
       at the reference opposite to the one that the search sets for
       +round(o).
     - Bench ``logic`` at +8 mV and -8 mV: the offset left within
       0.5 LSB, midscale within one code, both end codes reached. The
       planted fault preset_sign (the preset's sign flipped) fails
       logic_bench.
   * - R16
     - A quarter-code read needs exactly one half-code move against s10.
       Returning one side's LSB1 to VCM always moves with s9, so it adds
       nothing when s10 equals s9: at w = 27.05 and no offset it reads
       27.75, and over w from 24 to 32 its worst error is 0.75 code. A
       termination moved with s10 instead of against it is as bad.
     - serious
     - The P side's termination gets its own size-1 ``lsb_driver`` and
       moves half a code against s10 at cycle 12.0, and s11 is read at
       12.5. The calibration frame's step comes at 6.0 and s5 to s10 at
       6.5 to 11.5. Input frames keep their timing.
     - Bench ``logic`` on the noiseless model over w from 24 to 32 in
       1/16 code at offsets of 0 and ±8 mV, the engine's w within 1/4
       code. The planted fault termination_sign (the termination moved
       with s10) fails logic_bench. ``whole`` rows calibration_error and
       model_step on transistors at every corner.
   * - R17
     - MSB16 moves TOP by about 429 codes against a ±31.5 window, so a pair
       of the alpha kind saturates and repeats without end. A fractional
       MSB16 correction in D breaks the DNL: MSB16 light by 0.25 code with
       w 0.25 code low gives 0.88 LSB at code 512, against 0.41 without
       the correction.
     - serious
     - MSB16 up against MSB8 to MSB1 down, with LSB16 preset as for MSB1,
       so the residue is w - 16 plus the error. MSB8 against MSB4 to MSB1
       the same way, after alpha's frames. The correction is applied in
       whole LSB-array codes, and repeats are capped before a restart.
     - Not built yet. Planned: a DNL unit test of the 0.88 LSB case, the
       model's Monte Carlo with the correction over calibrated w within
       ±0.3 code, and bench ``logic`` with MSB16 off by ±1.5 codes.
   * - R18
     - Background recalibration on the start-up engine's storage corrupts
       alpha. One idle up-frame shifts six decisions into the alpha
       register, which turns 1.194 into about 0.45, and the words after it
       are off by up to 11 LSB.
     - serious
     - The background has its own working registers and a shadow alpha and
       P that load only at a frame end. It divides only in an idle frame
       (three idle frames an update), and a pair counts only when its
       frames follow each other.
     - Not built yet. Planned: bench ``logic`` with random idle frames at
       ±8 mV and a step in w, every DOUT equal to the model's word for the
       alpha and P in force at its cycle 0, and ALPHA_OUT changing only at
       frame ends.
   * - R19
     - The transistor and CPU budgets are nearly used. The engine holds 1468
       of its 1500 transistors, ``whole_tt`` ran 1378 s at about 5900
       devices, the background's registers add 1300 to 1800 transistors,
       and four pairs for each of MSB16 and MSB8 would take ``whole`` to
       about 1230 s a corner.
     - serious
     - The modes' cells and frames are budgeted so that ``whole_tt`` stays
       within 20 CPU minutes here and ``whole`` within 20 minutes a corner.
       ``whole`` runs one pair of each MSB, and the model judges the
       averaging.
     - The run-time records: the transistor count of ``make rtl`` and the
       CPU time, timepoints and iterations of ``whole`` and ``whole_tt`` at
       each change, in the design notes "Run time with the calibration
       engine", "Calibration engine over its transistor budget" and
       "Calibration: the quarter read". With the quarter read the engine
       adds 1960 transistors against its 1500 (pending engine_budget).
   * - R20
     - Power-down fights the bias start-up, and wake-up has no hold-off.
       With the core held off, the start-up device conducts tens of uA, and
       the first frame after wake-up is decided with the tail below 5% for
       up to 65 ns.
     - serious
     - PD also disables the start-up and is taken at a frame end. Wake-up
       reruns the 64-cycle hold-off with DOUT_VALID low, and a pair split
       by PD is discarded.
     - Not built yet. Planned: the bias bench in power-down at every
       corner (current at leakage) and waking from it, and bench
       ``logic`` with PD at each cycle of an input frame and of a pair.
   * - R21
     - Comparator noise of 141 to 206 uV is 0.16 to 0.23 code, so an error
       within 1/8 code is met in only 81 to 90% of noise seeds, and a
       single fixed seed passes by luck.
     - minor
     - The target is a 3 sigma error of at most 0.3 code over 200 model
       seeds, which the DNL window holds with the whole-code MSB
       correction.
     - The record of ``make model_cal`` (doc/records/model_cal.rst): the
       model's own calibration over 200 fixed noise seeds at every corner,
       row cal_error on the 99.7th percentile of the error's magnitude,
       0.24 to 0.28 code with the quarter read.
   * - R22
     - In background mode the preset can toggle. With o near k + 0.5, P
       flips between k and k + 1 from update to update, and a DC reading
       flickers by 0.6 LSB.
     - minor
     - P changes only when the averaged o is more than 0.75 code from it.
     - Not built yet. Planned: bench ``logic`` with o held at k + 0.5 plus
       noise, P changing at most once.
   * - R23
     - Switching the preamp off outside its decisions saves at most about
       12 uA of 120, because it must be settled before TOPRST opens at 4.5
       and stay on to 15.5, and gating its tail kicks VBIAS.
     - minor
     - The supply current is broken down by block first, and the preamp's
       current is set against its noise margin.
     - Not built yet. Planned: the current of each block from
       ``whole_tt`` in the datasheet.
   * - R24
     - ``lsb_weight`` on a calibrated alpha passes a light LSB array. The
       quarter read is good to 1/4 code, so an array up to w = 32.25 can
       read alpha 1.0 or more. The textbook Ca (w = 32.10) read alpha
       1.0000 at ±8 mV and was caught only at the nominal offset.
     - serious
     - ``lsb_weight`` judges ``alpha_array``, 32 / w of the model's
       weights on the extracted array as the core loads it. The model's
       calibrated alpha stays printed.
     - Bench ``model`` at every corner on the drawn array and on a copy
       with ``tests/faults/ca_textbook.patch`` and ``make layout``
       (2026-12-24, tree 889573b): the drawn array meets with
       alpha_array 1.1931, 1.1942 and 1.1917 at tt, slow_cold and
       fast_hot, and the fault misses with 0.9969, 0.9970 and 0.9968
       (design note "Model: lsb_weight on the array, not on a calibrated
       alpha"). The fault ca_textbook of ``signoff/mbascal.toml`` names
       the row.
   * - R25
     - The comparator's memory was read with TOP driven from ideal
       sources through 500 ohm, which drains whatever the comparator
       leaves on TOP within 2 ns, and with an input step of 0.5 ns. In
       the core TOP floats and settles with the DAC. A floating-TOP deck
       at ff 105 C read 3 uV of common memory and up to 6 uV following
       the previous decision, and the equaliser's pulse falls to 0.99 ns
       at ff -40 C.
     - serious
     - The memory and the kickback are read on a floating TOP fed through
       the array with the DAC's own step timing, after a one-code, a
       mid-size and a full-scale previous input, at every corner and
       temperature. ``whole`` prints TOP's differential movement after
       the equaliser's release.
     - Bench ``floating_top`` with its rows ``kickback`` and
       ``memory_floating`` at every corner and at -40, 27 and 105 C, and
       ``top_after_equaliser_uv`` printed by ``whole``. The kickback is at
       most 0.0005 LSB. The memory after one and 16 codes is within 1.5 uV,
       but after a full-scale input it misses at fast_hot (25.8 uV at 27 C,
       63.3 uV at 105 C), from the input pair's gate current and the top
       reset's leakage at 105 C; three attempts are in the design note
       "Memory after full scale on a floating TOP", and the row is in
       ``signoff/pending``. In the clean-clone run of tree 4c22674
       ``whole`` read 722, 1696 and 80 uV of TOP movement after the
       release (tt, slow_cold, fast_hot).
   * - R26
     - ``stress_v`` does not read the bootstrap's delay line. DELAY2
       undershoots VSS at each rise of SAMPLE, and at fast_hot XMHP2 and
       XMD2P exceed the kit's 1.65 V rating.
     - serious
     - None yet.
     - Not built; listed in ``signoff/pending``.
