.. Written by benches/crossings.py from the logs of make crossings. Not edited by hand.

Block benches at the crossings
==============================

Each block's shortest testbench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow: slow and cold,
fast and hot at the low supply, and passives against transistors (the reasons
for each choice are in benches/crossings.toml). Every figure below is judged by signoff against
the row it serves, at that crossing alone.

Run
---

- Command: ``make crossings``, which calls ``signoff sim benches/crossings.toml startup comparator_noise sample_ron dac_settle
  --corner CROSSING`` and ``signoff sim benches/crossings.toml comparator_offset --corner CROSSING
  --samples 30`` once for each crossing.
- Date: 2026-12-24 02:51 to 2026-12-24 03:10 UTC.
- Tree: commit bbd52e6e7ce7, clean.
- Netlists: Schematic of bias, comparator, sg13g2_buf_1, sg13g2_buf_2, bootstrap and 5 more.

Crossings
---------

============  =======  ======  ===========  ========  ========  =======
Crossing      Process  VDD     Temperature  Passives  Run time  Exit
============  =======  ======  ===========  ========  ========  =======
slow_cold     ss       1.08 V  -40 C        wcs       5.6 min   0 and 0
fast_hot_low  ff       1.08 V  105 C        bcs       4.7 min   0 and 0
slow_bcs      ss       1.08 V  105 C        bcs       5.0 min   0 and 0
fast_wcs      ff       1.32 V  -40 C        wcs       4.6 min   0 and 0
============  =======  ======  ===========  ========  ========  =======

The run time covers both calls, and Exit gives the exit status of each.

Rows
----

Each cell gives signoff's verdict on the row and its figure, worst over the
row's sweep or samples.

==================  ===============================  ============================  ===================  =================  =================  ===================
Row                 Figure                           Limit                         slow_cold            fast_hot_low       slow_bcs           fast_wcs
==================  ===============================  ============================  ===================  =================  =================  ===================
noise               comparator_noise.noise_uv        at most 400 uV                met, 190.387 uV      met, 200.72 uV     met, 194.825 uV    met, 200.977 uV
noise_stretch       comparator_noise.noise_uv        at most 250 uV                met, 190.387 uV      met, 200.72 uV     met, 194.825 uV    met, 200.977 uV
offset              comparator_offset.offset_mv      at least -8 and at most 8 mV  met, 5.10186 mV      met, -5.590278 mV  met, 5.011433 mV   met, 5.006881 mV
startup             startup.settle_us                at most 2 us                  met, 0.0640285 us    met, 0.0632894 us  met, 0.0786459 us  met, 0.0527874 us
startup_held        startup.settle_held_us           at most 2 us                  met, 0.0640285 us    met, 0.0632894 us  met, 0.0786459 us  met, 0.0527874 us
startup_slow        startup.settle_slow_us           at most 2 us                  met, 0 us            met, 0 us          met, 0 us          met, 0 us
tail_margin         comparator_noise.tail_margin_mv  at least 50 mV                met, 75.2287 mV      met, 155.08 mV     met, 55.3593 mV    met, 406.927 mV
preamp_gain         comparator_noise.preamp_gain     at least 10                   met, 12.1283         met, 11.4522       met, 11.6918       met, 12.194
decision_time       comparator_noise.decide_ns       at most 5 ns                  met, 1.8758 ns       met, 0.9983 ns     met, 1.806 ns      met, 0.6922 ns
reference_settling  dac_settle.ref_settle_ns         at most 12 ns                 met, 2.7336 ns       met, 1.3307 ns     met, 2.287 ns      met, 1.7685 ns
vcm_settling        dac_settle.vcm_settle_ns         at most 12 ns                 met, 5.2038 ns       met, 5.3728 ns     met, 6.7914 ns     met, 3.0252 ns
tracking            sample_ron.track_err_mv          at most 0.39 mV               met, 5.55112e-14 mV  met, 0.0037 mV     met, 0.0001 mV     met, 5.55112e-14 mV
sample_resistance   sample_ron.ron_msb16_ohm         at most 1000 ohm              met, 346.4486 ohm    met, 210.9645 ohm  met, 401.7435 ohm  met, 128.39 ohm
bootstrap_stress    sample_ron.stress_v              at most 1.65 V                met, 1.15934 V       met, 1.11522 V     met, 1.13191 V     met, 1.3666 V
==================  ===============================  ============================  ===================  =================  =================  ===================

Failures
--------

None.

Figures
-------

Every figure that each testbench printed. Sampled and swept benches give their
range.

startup
~~~~~~~

==================  ==========  ============  ==========  ==========
Figure              slow_cold   fast_hot_low  slow_bcs    fast_wcs
==================  ==========  ============  ==========  ==========
held_core_start_ua  1.6969e-08  0.0024782     0.00022184  8.9354e-07
bias_ua             6.9849      14.809        13.751      8.6864
comparator_ua       27.395      63.542        58.253      34.06
settle_ramp_us      0           0             0           0
settle_held_us      0.064029    0.063289      0.078646    0.052787
settle_slow_us      0           0             0           0
settle_us           0.064029    0.063289      0.078646    0.052787
==================  ==========  ============  ==========  ==========

comparator_noise
~~~~~~~~~~~~~~~~

===============  ===================================  ===================================  ===================================  ===================================
Figure           slow_cold                            fast_hot_low                         slow_bcs                             fast_wcs
===============  ===================================  ===================================  ===================================  ===================================
tail_margin_mv   75.229 to 80.022 (3 runs)            155.08 to 159.84 (3 runs)            55.359 to 66.212 (3 runs)            406.93 to 413.82 (3 runs)
clkpos           4.6977e-08 to 4.6979e-08 (3 runs)    4.6948e-08 to 4.6951e-08 (3 runs)    4.6977e-08 to 4.6979e-08 (3 runs)    4.6931e-08 to 4.6932e-08 (3 runs)
outpos           4.8655e-08 to 4.8833e-08 (3 runs)    4.7922e-08 to 4.7938e-08 (3 runs)    4.8635e-08 to 4.8765e-08 (3 runs)    4.7553e-08 to 4.7621e-08 (3 runs)
clkneg           1.0948e-07 to 1.0948e-07 (3 runs)    1.0945e-07 to 1.0945e-07 (3 runs)    1.0948e-07 to 1.0948e-07 (3 runs)    1.0943e-07 to 1.0943e-07 (3 runs)
outneg           1.1118e-07 to 1.1135e-07 (3 runs)    1.1043e-07 to 1.1045e-07 (3 runs)    1.1117e-07 to 1.1129e-07 (3 runs)    1.1006e-07 to 1.1012e-07 (3 runs)
integrated       4.7615e-08 to 4.7629e-08 (3 runs)    4.7326e-08 to 4.7346e-08 (3 runs)    4.7627e-08 to 4.7646e-08 (3 runs)    4.7175e-08 to 4.7206e-08 (3 runs)
first            7.1919e-09 to 4.5498e-06 (3 runs)    6.5289e-08 to 8.4803e-06 (3 runs)    7.253e-09 to 4.5665e-06 (3 runs)     1.1028e-07 to 4.7428e-07 (3 runs)
second           1.08 to 1.08 (3 runs)                1.08 to 1.08 (3 runs)                1.08 to 1.08 (3 runs)                1.32 to 1.32 (3 runs)
third            1.08 to 1.08 (3 runs)                1.08 to 1.08 (3 runs)                1.08 to 1.08 (3 runs)                1.32 to 1.32 (3 runs)
fourth           1.0419e-08 to 8.1955e-08 (3 runs)    6.5588e-08 to 4.5057e-07 (3 runs)    7.2046e-09 to 7.7825e-08 (3 runs)    1.127e-07 to 4.8292e-07 (3 runs)
decisions_wrong  0 to 0 (3 runs)                      0 to 0 (3 runs)                      0 to 0 (3 runs)                      0 to 0 (3 runs)
decide_ns        1.7027 to 1.8758 (3 runs)            0.9774 to 0.9983 (3 runs)            1.6901 to 1.806 (3 runs)             0.6244 to 0.6922 (3 runs)
quiet            -4.8644e-05 to -2.7487e-05 (3 runs)  -6.5129e-05 to -3.9117e-05 (3 runs)  -6.0475e-05 to -3.417e-05 (3 runs)   -5.656e-05 to -3.5157e-05 (3 runs)
busy             -7.3067e-05 to -5.3614e-05 (3 runs)  -0.00010482 to -8.6337e-05 (3 runs)  -8.3502e-05 to -5.9249e-05 (3 runs)  -0.00012938 to -0.00012294 (3 runs)
cycles           -4.8998e-05 to -2.9748e-05 (3 runs)  -6.615e-05 to -4.074e-05 (3 runs)    -5.9735e-05 to -3.619e-05 (3 runs)   -5.9016e-05 to -3.7726e-05 (3 runs)
preamp_ua        27.487 to 48.644 (3 runs)            39.117 to 65.129 (3 runs)            34.17 to 60.475 (3 runs)             35.157 to 56.56 (3 runs)
window_ps        635.54 to 651.85 (3 runs)            375.65 to 398.27 (3 runs)            648.14 to 669.21 (3 runs)            244.53 to 274.62 (3 runs)
latch_ua         0.24296 to 1.5546 (3 runs)           0.70199 to 1.1156 (3 runs)           -0.50829 to 1.3885 (3 runs)          1.6807 to 1.7662 (3 runs)
input_cap_ff     40.925 to 41.317 (3 runs)            44.895 to 45.673 (3 runs)            42.014 to 42.538 (3 runs)            43.95 to 44.609 (3 runs)
preamp_gain      12.128 to 12.497 (3 runs)            11.452 to 12.06 (3 runs)             11.692 to 12.038 (3 runs)            12.194 to 13.006 (3 runs)
preamp_noise_uv  129.38 to 171.6 (3 runs)             135.44 to 177 (3 runs)               132.41 to 175.01 (3 runs)            131.36 to 173.41 (3 runs)
latch_noise_uv   55.665 to 82.459 (3 runs)            66.368 to 94.661 (3 runs)            57.62 to 85.603 (3 runs)             70.877 to 101.59 (3 runs)
noise_uv         140.84 to 190.39 (3 runs)            150.83 to 200.72 (3 runs)            144.41 to 194.82 (3 runs)            149.26 to 200.98 (3 runs)
===============  ===================================  ===================================  ===================================  ===================================

sample_ron
~~~~~~~~~~

===================  ==========  ============  ========  ==========
Figure               slow_cold   fast_hot_low  slow_bcs  fast_wcs
===================  ==========  ============  ========  ==========
ron_msb16_ohm        346.45      210.96        401.74    128.39
ron_msb8_ohm         692.82      421.88        803.39    256.75
ron_msb4_ohm         1385        843.42        1606      513.31
ron_msb2_ohm         3232.7      1838.3        3699.3    1115.3
ron_msb1_ohm         7624.1      3986.8        8628.1    2403.1
ron_sample_unit_ohm  7630.5      3991.5        8635.5    2404.8
ron_vcm_ohm          13850       3617.1        7625.9    1527
ron_vrefp_ohm        9970.4      5253.5        9163.6    6173.4
ron_vrefn_ohm        3138.5      3119.3        3764.5    1838
ron_toprst_top_ohm   3325.7      828.37        1655.8    351.62
ron_toprst_topl_ohm  3325.7      828.37        1655.8    351.62
from_low_bottom      0.5         0.5           0.5       0.5
from_low_top         0.4         0.4           0.4       0.4
from_high_bottom     0.5         0.5           0.5       0.5
from_high_top        0.4         0.4           0.4       0.4
track_err_mv         5.5511e-14  0.0037        0.0001    5.5511e-14
stress_v             1.1593      1.1152        1.1319    1.3666
vg_peak_v            1.6529      1.6408        1.5974    1.8057
===================  ==========  ============  ========  ==========

dac_settle
~~~~~~~~~~

=================  ===========  ============  ===========  ===========
Figure             slow_cold    fast_hot_low  slow_bcs     fast_wcs
=================  ===========  ============  ===========  ===========
a_before_msb       0.032438     0.035356      0.035541     0.031499
a_before_lsb       0.21507      0.21623       0.21639      0.21414
a_end              0.22191      0.223         0.22316      0.22099
b_before_msb       0.76324      0.75912       0.75931      0.76236
b_before_lsb       0.58056      0.57818       0.57839      0.57966
b_end              0.57372      0.57141       0.57162      0.57282
a_vcm_settled      1.815e-07    1.8167e-07    1.8309e-07   1.7933e-07
b_vcm_settled      4.3137e-07   4.3161e-07    4.3291e-07   4.2929e-07
a_ref_settled      2.1028e-07   2.0888e-07    2.0984e-07   2.0932e-07
b_ref_settled      4.5942e-07   4.5831e-07    4.591e-07    4.5818e-07
a_early            0.21507      0.21623       0.21639      0.21414
b_early            0.58056      0.57818       0.57839      0.57966
a_vg_low           1.7857e-07   1.7872e-07    1.7935e-07   1.777e-07
a_vcm_close        1.8073e-07   1.8135e-07    1.825e-07    1.7911e-07
b_vg_low           4.2858e-07   4.2875e-07    4.2936e-07   4.2771e-07
b_vcm_close        4.3073e-07   4.3135e-07    4.325e-07    4.2911e-07
a_vcm_open         2.0781e-07   2.0774e-07    2.0782e-07   2.0769e-07
a_ref_close        2.0822e-07   2.0798e-07    2.0821e-07   2.0785e-07
b_vcm_open         4.5779e-07   4.5772e-07    4.578e-07    4.5768e-07
b_ref_close        4.5827e-07   4.5801e-07    4.5826e-07   4.5786e-07
release_ref_open   2.7027e-07   2.702e-07     2.7027e-07   2.7015e-07
release_vcm_close  2.7058e-07   2.7038e-07    2.7058e-07   2.7027e-07
idd_track          -2.8825e-09  -3.2845e-07   -1.2752e-08  -1.2552e-08
ref_settle_ns      2.7336       1.3307        2.287        1.7685
ref_drift_lsb      0            0.00047318    0            0
vcm_settle_ns      5.2038       5.3728        6.7914       3.0252
bbm_sample_ns      2.1519       2.6034        3.1453       1.3998
bbm_ref_ns         0.4061       0.2427        0.3913       0.1619
bbm_release_ns     0.3142       0.1887        0.3111       0.12
idd_static_ua      0.0028825    0.32845       0.012752     0.012552
=================  ===========  ============  ===========  ===========

comparator_offset
~~~~~~~~~~~~~~~~~

=========  ==========================  ==========================  ===========================  ===========================
Figure     slow_cold                   fast_hot_low                slow_bcs                     fast_wcs
=========  ==========================  ==========================  ===========================  ===========================
decision   -1.08..1.08(sigma 1.08)     -1.08..1.08(sigma 1.08)     -1.08..1.08(sigma 1.08)      -1.32..1.32(sigma 1.32)
offset_mv  -3.7079..4.007(sigma 1.64)  -4.306..3.9886(sigma 1.85)  -3.9948..3.6835(sigma 1.65)  -3.9337..3.8422(sigma 1.64)
=========  ==========================  ==========================  ===========================  ===========================
