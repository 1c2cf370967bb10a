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
- Date: 2026-12-24 01:57 to 2026-12-24 02:16 UTC.
- Tree: commit 44d11c328a3d, clean.
- Netlists: Schematic of bias, comparator, sg13g2_buf_1, sg13g2_buf_2, bootstrap and 3 more.

Crossings
---------

============  =======  ======  ===========  ========  ========  =======
Crossing      Process  VDD     Temperature  Passives  Run time  Exit
============  =======  ======  ===========  ========  ========  =======
slow_cold     ss       1.08 V  -40 C        wcs       4.7 min   0 and 0
fast_hot_low  ff       1.08 V  105 C        bcs       4.6 min   0 and 0
slow_bcs      ss       1.08 V  105 C        bcs       4.9 min   0 and 0
fast_wcs      ff       1.32 V  -40 C        wcs       5.2 min   0 and 0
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
reference_settling  dac_settle.ref_settle_ns         at most 12 ns                 met, 2.2384 ns       met, 1.4705 ns     met, 2.3175 ns     met, 1.6623 ns
vcm_settling        dac_settle.vcm_settle_ns         at most 15 ns                 met, 5.051 ns        met, 5.1371 ns     met, 6.4472 ns     met, 2.8723 ns
tracking            sample_ron.track_err_mv          at most 0.39 mV               met, 5.55112e-14 mV  met, 0.0037 mV     met, 0.0001 mV     met, 5.55112e-14 mV
sample_resistance   sample_ron.ron_msb16_ohm         at most 1000 ohm              met, 303.9169 ohm    met, 210.3158 ohm  met, 381.011 ohm   met, 125.1676 ohm
bootstrap_stress    sample_ron.stress_v              at most 1.65 V                met, 1.14053 V       met, 1.10337 V     met, 1.10912 V     met, 1.35139 V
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
ron_msb16_ohm        303.92      210.32        381.01    125.17
ron_msb8_ohm         607.76      420.59        761.93    250.31
ron_msb4_ohm         1215        840.83        1523.1    500.42
ron_msb2_ohm         2813.4      1832.4        3496.9    1086.1
ron_msb1_ohm         6578        3973.6        8128.1    2338
ron_sample_unit_ohm  6578        3973.6        8128.1    2338
ron_vcm_ohm          13850       3616.7        7625.8    1527
ron_vrefp_ohm        9970.4      5253.9        9163.7    6173.4
ron_vrefn_ohm        3138.5      3119.3        3764.5    1838
ron_toprst_top_ohm   3325.7      828.37        1655.8    351.62
ron_toprst_topl_ohm  3325.7      828.37        1655.8    351.62
from_low_bottom      0.5         0.5           0.5       0.5
from_low_top         0.4         0.4           0.4       0.4
from_high_bottom     0.5         0.5           0.5       0.5
from_high_top        0.4         0.4           0.4       0.4
track_err_mv         5.5511e-14  0.0037        0.0001    5.5511e-14
stress_v             1.1405      1.1034        1.1091    1.3514
vg_peak_v            1.677       1.6417        1.6076    1.8179
===================  ==========  ============  ========  ==========

dac_settle
~~~~~~~~~~

=================  ===========  ============  ===========  ===========
Figure             slow_cold    fast_hot_low  slow_bcs     fast_wcs
=================  ===========  ============  ===========  ===========
a_before_msb       0.025801     0.028006      0.028175     0.024836
a_before_lsb       0.21175      0.21256       0.2127       0.2108
a_end              0.21869      0.21944       0.21958      0.21775
b_before_msb       0.76971      0.76624       0.76643      0.7688
b_before_lsb       0.5837       0.58162       0.58183      0.58278
b_end              0.57676      0.57474       0.57495      0.57583
a_vcm_settled      1.8113e-07   1.8143e-07    1.8267e-07   1.7917e-07
b_vcm_settled      4.3135e-07   4.3144e-07    4.3275e-07   4.2917e-07
a_ref_settled      2.0979e-07   2.0902e-07    2.0987e-07   2.0921e-07
b_ref_settled      4.5936e-07   4.5842e-07    4.5903e-07   4.5815e-07
a_early            0.21175      0.21256       0.2127       0.2108
b_early            0.5837       0.58162       0.58183      0.58278
a_vg_low           1.7874e-07   1.7885e-07    1.7953e-07   1.7778e-07
a_vcm_close        1.807e-07    1.8126e-07    1.8239e-07   1.7907e-07
b_vg_low           4.2875e-07   4.2887e-07    4.2954e-07   4.2779e-07
b_vcm_close        4.307e-07    4.3126e-07    4.3239e-07   4.2906e-07
a_vcm_open         2.0796e-07   2.0782e-07    2.0796e-07   2.0774e-07
a_ref_close        2.0834e-07   2.0805e-07    2.0834e-07   2.079e-07
b_vcm_open         4.5792e-07   4.5779e-07    4.5792e-07   4.5772e-07
b_ref_close        4.5842e-07   4.5808e-07    4.584e-07    4.5791e-07
release_ref_open   2.7024e-07   2.7018e-07    2.7024e-07   2.7014e-07
release_vcm_close  2.7064e-07   2.7043e-07    2.7064e-07   2.703e-07
idd_track          -2.6606e-09  -6.3032e-07   -3.0108e-08  -3.3739e-08
ref_settle_ns      2.2384       1.4705        2.3175       1.6623
ref_drift_lsb      0            0.00046497    0            0
vcm_settle_ns      5.051        5.1371        6.4472       2.8723
bbm_sample_ns      1.9471       2.386         2.8488       1.2778
bbm_ref_ns         0.3838       0.2296        0.3731       0.1522
bbm_release_ns     0.3954       0.2503        0.3925       0.1586
idd_static_ua      0.0026606    0.63031       0.030108     0.033739
=================  ===========  ============  ===========  ===========

comparator_offset
~~~~~~~~~~~~~~~~~

=========  ==========================  ==========================  ===========================  ===========================
Figure     slow_cold                   fast_hot_low                slow_bcs                     fast_wcs
=========  ==========================  ==========================  ===========================  ===========================
decision   -1.08..1.08(sigma 1.08)     -1.08..1.08(sigma 1.08)     -1.08..1.08(sigma 1.08)      -1.32..1.32(sigma 1.32)
offset_mv  -3.7079..4.007(sigma 1.64)  -4.306..3.9886(sigma 1.85)  -3.9948..3.6835(sigma 1.65)  -3.9337..3.8422(sigma 1.64)
=========  ==========================  ==========================  ===========================  ===========================
