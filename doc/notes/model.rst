Real-number model
=================

The model (``model/mbascal_model.sv``) wraps the unmodified sequencer RTL
with both sides' bridge arrays and the comparator as real-number equations,
and runs in Icarus (``iverilog -g2012``). ``mbascal/model.py`` builds its
parameter file at the corner, compiles it once per run folder, runs ``vvp``
and reads the words, ALPHA_OUT and OFFSET_OUT back.

Equations
---------

Each side has twelve bottom-plate lines (MSB16 to MSB1, the sampling unit,
LSB16 to LSB1 and the termination), each with its weight w_k at TOP in volts
per volt.

- While TOPRST is high, TOP is at VCM. While SAMPLE is high, the 32 TOP units
  (MSB array and sampling unit) follow their side's input. The LSB lines sit
  at VCM, or where UP_L and DN_L hold them, and the termination is always at
  VCM.
- When TOPRST falls, every line's voltage b_k(0) is frozen and TOP starts at
  VCM plus a kT/C draw for the TOP capacitance at the corner's temperature.
- From then on TOP = TOP(0) + sum of w_k (b_k - b_k(0)), so SAMPLE's fall to
  VCM and every UP or DN move adds its weight.
- On the P side UP puts a line on VREFP and DN on VREFN. On the N side UP
  puts it on VREFN and DN on VREFP, as the core wires its drivers.
- The comparator decides when CLKC rises, which is when its latch is enabled:
  DEC = 1 when V(TOPN) - V(TOPP) - V_trip + n > 0, with n a Gaussian draw
  each decision. DEC holds until the next decision, and the sequencer takes it
  at the next rising CLK edge, as in the circuit.
- ``comparator_offset`` reports V_trip as the differential input at which
  OUTP flips, so a positive figure is an offset that acts against the input.

Parameters
----------

======================  ==========================================================
Parameter               Source, at the corner of the run
======================  ==========================================================
weights w_k             ``bridge()`` of ``mbascal/netlist.py`` on the netlist that
                        sign-off hands the bench (the extracted ``cdac``), with
                        the loads below added on TOP and TOPL
TOP load                comparator input capacitance (``comparator_noise``,
                        ``input_cap_ff``), the open top reset's capacitance on
                        TOP (an AC run of ``top_reset``) and 5 fF of wire
TOPL load               the open top reset's capacitance on TOPL (same AC run)
kT/C                    sqrt(kT/C) on each TOP, C the TOP capacitance with its
                        load, T the corner's temperature
V_trip                  ``comparator_offset`` on the nominal circuit
comparator noise        ``comparator_noise`` at the corner's own temperature
VREFP, VCM, VREFN       the corner's vref and vcm parameters, and 0 V
seeds                   fixed: 11 for the comparator, 23 for kT/C, and per die
                        in the Monte Carlo
======================  ==========================================================

With noise off the model draws nothing. The loads scale every weight alike
and leave w unchanged, except for the reset's capacitance on TOPL, which
raises w by about 0.09 code (design note "Model: the top reset on TOPL").

Bench
-----

``signoff sim signoff/mbascal.toml model --corner tt`` runs the comparator
decks, the reset's AC run and five model runs:

- an 8192-point sine at -1 dBFS and 999.3 kHz (4093 cycles), with noise,
  for ``sndr_db``;
- a ramp over ±0.8 V with 16 points a code at the nominal offset and with the
  offset forced to +8 mV and -8 mV, each with its own calibration, for
  ``dnl_lsb`` and ``missing_codes`` (the worst of the three);
- the same ramp with alpha 1 and no preset, for ``dnl_uncal_lsb``.

The ramps run without noise, because at 16 points a code the noise moves
single counts and read as 0.75 LSB of DNL where the transfer curve has
0.44 LSB (tt, 2026-12-24, model with the extracted array). The calibration of
those three cases is therefore noiseless as well. Its error from noise is
covered by the Cp record, which forces ±0.3 code.

``--calibration sequencer`` (the bench's setting) raises CAL_EN and waits
for CAL_DONE within 704 cycles plus the frames, and fails the run without it.
``--calibration weights`` keeps CAL_EN low and sets ALPHA_IN to
round(1024 x 32 / w) from the weights and OFFSET_IN to 0. The sequencer
has no calibration engine yet, so only the second can run today.

Results with ``--calibration weights``, model with the extracted array:

=====================  =========  =========  =========
Figure                 tt         slow_cold  fast_hot
=====================  =========  =========  =========
w                      26.8213    26.795     26.853
alpha                  1.1934     1.1943     1.1914
sndr_db                58.58      58.76      58.32
dnl_lsb, nominal       0.437      0.437      0.437
dnl_lsb, ±8 mV         1.000      1.000      1.000
missing_codes          5          5          5
dnl_uncal_lsb          1.000      1.000      1.000
noise_uv               170.45     140.84     205.55
offset_mv (trip)       +0.021     +0.015     -0.003
kT/C, differential uV  95.8       81.0       112.4
=====================  =========  =========  =========

These come from ``signoff sim`` of a configuration that includes
``signoff/mbascal.toml`` and runs ``python3 -m mbascal.model --calibration
weights`` with the same cells, one corner at a time, on 2026-12-24. The
nominal DNL of 0.437 LSB is the grid of fine levels (codes 0.6 and 1.2 LSB
wide), read to 1/16 LSB by the ramp.

The ±8 mV cases lose 4 to 5 end codes and read a DNL of 1 LSB, because
the sequencer has no offset preset yet (design note "Model: offset not
cancelled"). They are expected to pass once the calibration engine presets
the LSB array.

Run time
--------

The bench took 212 s at tt, 213 s at slow_cold and 215 s at fast_hot on one
core, with other runs on the machine (about 25 s of it in the three ngspice
runs), at about 2 to 2.6 ms a conversion in Icarus.

Planted fault
-------------

``tests/faults/ca_textbook.patch`` sizes Ca at 4.06 x 4.06 um, the textbook
32/31 Cu, in the layout script and the schematic. The row ``lsb_weight``
judges ``alpha_array``, 32 / w of the model's weights on the array as the
core loads it. On a patched worktree of tree 889573b, after ``make layout``,
``signoff sim signoff/mbascal.toml model --corner C`` (2026-12-24, extracted
array) read alpha_array = 0.9969 at tt, 0.9970 at slow_cold and 0.9968 at
fast_hot (w = 32.100, 32.098 and 32.103), each below the row's 1.0. The
drawn array read 1.1931, 1.1942 and 1.1917 in the same runs (design note
"Model: lsb_weight on the array, not on a calibrated alpha").

Icarus
------

Icarus 13 crashed at start-up on a string queue declared inside an automatic
task, and compared strings in a ``case`` statement as zero-width vectors, so
the parameter reader uses a module-level queue and an ``if`` chain.
