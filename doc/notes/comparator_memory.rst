Comparator memory
=================

What was seen
-------------

A run of the whole converter at fast_hot (schematic blocks, extracted array)
decided the last residue of every calibration frame with the sign of the
decision before it: +138 uV after -691 uV, and -138 uV after +692 uV, at the
comparator input. The preamp outputs at those strobes were right (-1.617 mV
for +138 uV, a gain of 11.7), so the preamp carried nothing over.

Cause
-----

We found two effects, read with a scratch copy of the new bench
comparator_memory at fast_hot, 105 C:

- The NOR SR latch loaded lat_p and lat_n with gates whose drains held the
  last decision. This is a real memory of about 30 uV, and it favours the
  opposite decision. With the latch's cross-coupling cut (outputs no longer
  holding state) the memory fell to 0.5 uV, the bisection's resolution.
- The whole converter runs with the default tolerances (reltol 1e-3) and a
  1 ns print step, and its steps around a strobe reach 190 to 230 ps, so the
  regeneration is integrated in a few steps. In the comparator bench the trip
  point after the previous decision moves by 33 to 700 uV under those
  settings, and it converges (within 1 uV) with a 20 ps limit or reltol 1e-4.
  The same whole-converter window (calibration only, 6.3 us) rerun with
  reltol 1e-4 and the old comparator decided +137.8 uV after -691.7 uV
  right in every frame, in 461 s against 308 s of CPU time.

The 140 uV seen in the converter is therefore mostly the simulator's error,
and the comparator's own memory is the SR latch's 30 uV of the opposite sign.

Fix
---

The StrongARM outputs now drive two inverters (XSETP1/2, XSETN1/2), whose
outputs are both high through every reset, and the SR latch is a NAND latch
with active-low set (XOUTP1 to XOUTP4, XOUTN1 to XOUTN4). The ports are
unchanged. The inverters' threshold is kept above the common-mode hump of
lat_p and lat_n by a 1 um pull-up against a 0.3 um pull-down. The new nets
setb_p and setb_n carry 1 fF of estimated wire each.

Memory after a full-scale decision
----------------------------------

With the SR latch mended, ``signoff sim signoff/mbascal.toml
comparator_memory comparator_noise -j 3`` (2026-12-24, tree fdc332e,
schematic) met the row after a one-code previous input at every corner and
temperature (0.5 uV, the search's resolution) but missed it after a
full-scale one at slow_cold: 44.4 uV at -40 C, 31.7 uV at 27 C and 27.8 uV
at 105 C, against 12.2 uV at tt and 2.4 uV at fast_hot. This is the preamp
output's own recovery. A full-scale residue drives it hard to one side, and
at slow_cold it comes back with about 2.3 ns, so 0.1% of its swing is still
there at the strobe 15.6 ns later.

A switch (XEQ) now shorts the preamp outputs for a pulse after every fall of
CLKC, which is when the DAC moves. The pulse is the NOR of CLKC and a slow
inverted copy of it (XDELP, XDELN, XDELC), so it can never overlap a strobe.
A direct ngspice run of the comparator with its bias and a buf_2 on CLKC gave
pulses of 1.46 ns at tt, 1.73 ns at slow_cold (-40 C) and 1.50 ns at
fast_hot (105 C), which leave more than 13 ns for the preamp to settle on
the new residue. The equaliser adds eight transistors.

``signoff sim signoff/mbascal.toml comparator_memory --corner C --at temp=T``
with the equaliser (2026-12-24, schematic) then gave 4.4 uV at slow_cold and
-40 C, 1.5 uV at tt and 27 C and 0.5 uV at fast_hot and 105 C, the largest
after full scale. The rows at every corner and temperature are in the
README's table.

Figures
-------

Memory from the comparator_memory deck run directly in ngspice at fast_hot,
105 C, schematic, on tree 3a50f09 with and without the SR latch's change
(positive keeps the previous decision's sign):

============================  ==========  =========
Previous input                Before      After
============================  ==========  =========
one code (0.83 mV)            -30.8 uV    -0.5 uV
full scale (0.4 V)            -29.8 uV    +1.5 uV
============================  ==========  =========

Before the fix the same bisection gave -21.0 uV at tt, 27 C and -12.2 uV at
slow_cold, -40 C (one-code previous input, 0.5 ns input step, strobe 15.6 ns
later).

`signoff sim signoff/mbascal.toml whole --corner fast_hot` with the fix gave
alpha_out 1.1641, measured_w 27.49, step_error_codes 0.637, error_lsb 0 and
agree_lsb 1 (376 s CPU, 30534 timepoints, 101110 iterations), the same as
before the fix (562 s, 30629 timepoints, 99508 iterations). The whole
converter's decisions near 140 uV are set by its tolerances, not by the
comparator.

Equaliser pulse over temperature
--------------------------------

The pulse (eq above VDD/2) is printed as ``eq_pulse_ns`` by ``floating_top``,
after the rising CLK edge of its kickback runs, with CLKC through the core's
buf_2 and 5 fF of wire. ``signoff sim signoff/mbascal.toml floating_top -j 2
--out build/sim/float_final`` (2026-12-24, uncommitted tree on top of
8f1cd93, schematic comparator):

==========  ========  ========  ========
Corner      -40 C     27 C      105 C
==========  ========  ========  ========
tt          1.20 ns   1.43 ns   1.71 ns
slow_cold   1.70 ns   1.95 ns   2.23 ns
fast_hot    0.99 ns   1.19 ns   1.44 ns
==========  ========  ========  ========

The same runs print ``delay_cap_ff``, the charge that XDELC takes over the
rise of clkd_b divided by the swing: 15.0 to 15.4 fF at slow_cold, 17.3 to
17.8 fF at tt and 19.3 to 19.9 fF at fast_hot. Its gate capacitance is about
3 fF with clkd_b low and 22 fF with it high (slow_cold, 27 C, operating
point).

Memory on a floating top plate
------------------------------

``floating_top`` feeds each TOP only through its array (the drawn ``cdac``,
extracted), after its own top reset, with the real drivers moved through the
kit's buffers at rising CLK edges and the comparator strobing as CLKC rises.
The MSB array moves as one group for a full-scale previous input (0.64 V at
the comparator), LSB16 and LSB1 give the 16-code and one-code inputs, and
the trial residue comes from the P side's termination unit, moved from VCM
to a bench source (1.05 uV at TOP per mV). The deck defines both figures in
its comments. Each run took 193 to 238 CPU seconds with the +-30 uV search
of these runs. The committed deck searches +-120 uV in 8 steps, and its run
at fast_hot, 105 C (``--corner fast_hot --at temp=105 --out
build/sim/float_ff105``, tree b80f189 with that search) printed -63.3 uV
after full scale in 271 s, which the table gives for that point.

==========  ======  ==============  ==============  ==============  ==============
Corner      Temp    kickback (LSB)  one code (uV)   16 codes (uV)   full scale (uV)
==========  ======  ==============  ==============  ==============  ==============
tt          -40 C   0.0004          0.0             0.0             -3.3
tt          27 C    0.0004          0.0             +0.5            -7.5
tt          105 C   0.0003          -0.5            -0.5            -18.3
slow_cold   -40 C   0.0005          +0.5            -0.5            -0.5
slow_cold   27 C    0.0005          +0.5            0.0             -1.4
slow_cold   105 C   0.0004          +0.5            +0.5            -4.2
fast_hot    -40 C   0.0003          -0.5            +0.9            -12.2
fast_hot    27 C    0.0002          +0.5            -0.5            -25.8
fast_hot    105 C   0.0002          -0.5            +1.4            -63.3
==========  ======  ==============  ==============  ==============  ==============

Every kickback is below 0.001 LSB (under 0.8 uV that follows the decision).
The memory after a one-code and a 16-code input is within about the
search's resolution (0.94 uV). After full scale it has the opposite sign,
grows at the fast corner and with temperature, and misses the 25 uV row at
fast_hot (design note "Memory after full scale on a floating TOP").

What is left
------------

- The whole converter's calibrating run now sets reltol 1e-4, which took
  it from about 580 s to 790 to 850 s of CPU a corner (design note
  "Calibration: the quarter read").
- The opposite-sign memory after a full-scale input on a floating TOP
  misses its row at fast_hot. The input pair's gate current and, at 105 C,
  the top reset's leakage discharge the low TOP node while it holds the
  residue (design note "Memory after full scale on a floating TOP").
