Sampling front end with a moving input
======================================

The bench ``front_end`` samples a -1 dBFS differential sine (937.5 kHz, 15
cycles in 32 frames of 500 ns, 0.713 V differential amplitude, each pin about
0.4 V) through 25 ohm a side on both sides of the core's front end: both
bootstraps, every ``dac_driver`` and ``sample_driver`` with its
``sample_done``, the drawn array (its layout key puts the extracted cell in
the deck), the LSB-array drivers holding their plates at VCM, both top resets,
and the comparator with its bias on TOPP and TOPN. SAMPLE and TOPRST come from
pulse sources through the kit's buf_2 at the core's frame timing, with the
core's estimated wire loads. CLKC is held low through its buf_2. The core
holds the comparator in that reset state from the start of the frame to the
strobe of s0 at 5.5 cycles, and every figure is read before that strobe, so
the 11 strobes of a frame would add time steps and nothing to the figures.

What is read
------------

The post script reads two things in each frame:

- The charge held on the top plates, 2 ns after TOPRST falls. It is the
  bottom plates' differential voltage, weighted by their units, less the top
  plates' differential over the attenuation to the top plates. The top plates
  are within 16 mV of VCM then.
- The differential top plates 15 ns after SAMPLE falls, when every bottom
  plate is at VCM, just before the strobe of s0 (``top_thd_db``).

``front_end_thd`` judges the first, harmonics 2 to 5 at the bins they alias
into (2, 13, 4 and 11 of 32).

What was seen
-------------

The first version of the bench read only the top plates after SAMPLE's fall.
``signoff sim signoff/mbascal.toml front_end --corner tt`` (2026-12-24,
uncommitted tree on top of 8f1cd93, extracted array, schematic blocks) gave
-57.33 dBc, against the row's -66 dBc. The same run with the new bootstrap
(below) gave -57.33 dBc at tt again, -56.00 dBc at fast_hot and -66.24 dBc at
slow_cold, while the MSB16 bottom plates at the sampling instant were clean
(-127.8, -113.1 and -115.8 dBc). The error of the top plates against a fitted
sine is odd: the gain is highest near zero (+1.26 mV at 0.08 V) and lowest at
full scale (-0.35 mV at 0.62 V).

Cause
-----

The top plates carry the comparator's input pair, whose capacitance changes
with the differential swing as the tail current moves from one device to the
other. A scratch ngspice run outside the project's benches (the comparator
and its bias at tt, TOPP and TOPN ramped in opposition over the held swing in
1 us, schematic) read the current into one input as about 120 fF with that
input low and conducting and about 15 to 30 fF with it high. That bends the
top plates' voltage against their charge, and the bottom plates are not
involved, which is why the bootstrap's change left ``top_thd_db`` unchanged
to 0.01 dB.

The search returns both top plates to VCM, where this capacitance takes the
charge it had when TOPRST opened, so the converter digitises the held charge
and not the top plates' voltage after SAMPLE falls. The row therefore judges
the charge, and ``top_thd_db`` stays printed. A converter whose comparator
decided on the top plates' first swing alone would see that distortion.

Figures
-------

``signoff sim signoff/mbascal.toml front_end --corner C`` (2026-12-24, tree
fe39713, extracted array, schematic blocks):

==========  =========  ===========  =======  ===========  =======
Corner      THD        top plates   gain     attenuation  CPU
==========  =========  ===========  =======  ===========  =======
tt          -113.50    -57.33       0.99998  0.8775       348 s
slow_cold   -104.48    -66.24       0.99991  0.8930       427 s
fast_hot    -116.31    -56.00       0.99997  0.8669       349 s
==========  =========  ===========  =======  ===========  =======

Both THD columns are in dBc. The runs took 20286 to 20562 timepoints and
69278 to 70318 iterations. The gain is the held charge's fundamental against
the source's, so the bottom plates lose nothing to the switches at 937.5 kHz.
The residual of the charge (``front_end_sinad_db``) is all harmonic and
numerical, since the bench has no noise.

What is left
------------

- The first decisions see the top plates' bent voltage. Only their sign
  matters, and no bench checks it on a moving input.
- The bench does not move the DAC, so the charge shared with the LSB array
  through Ca during the search is not part of it.
