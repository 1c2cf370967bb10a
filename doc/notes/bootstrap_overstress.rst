Bootstrap overstress
====================

The bootstrap lifts its top plate and VG to about VDD above the input, and is
built so that no device on a boosted node sees much more than VDD between two
terminals. The sample_ron testbench measures this on the devices that touch a
boosted node and on the tracking MSB16 sample switch, and prints the worst
pair as ``stress_v``. Our first rule held every pair within VDD. The delay
line is not read: its DELAY2 undershoots VSS at each rise of SAMPLE, and at
fast_hot XMHP2 and XMD2P then exceed the kit's 1.65 V rating.

What was seen
-------------

The first bootstrap grounded its bottom plate with SAMPLE's inverse and pulled
VG down at the same moment. The schematic run
``signoff sim signoff/mbascal.toml sample_ron --corner fast_hot`` printed
``stress_v = 1.58`` at VDD = 1.32 V.

- At the start of track the bottom plate floated while the top plate shared
  its charge with VG, and it went to -0.31 V.
- At the end of track XMIN held the bottom plate at the input against XMBOT,
  and the top plate was dragged down through XMON, so the bottom plate went
  below VSS again.

Fix
---

We sequenced the phases from a delayed copy of SAMPLE:

- XMBOT (now 8 um, turned on through a weak pull-up) grounds the bottom plate
  at SAMPLE's fall and stays on for the long delay after SAMPLE rises, so VG
  always moves against a grounded bottom plate.
- XMIN is small, so XMBOT wins while VG is still high.
- XMGOFF opens XMON just before the gate pull-down starts.
- The pull-down releases VG a short delay after SAMPLE rises, once XMON
  conducts, because GATE_ON's fall otherwise couples VG below VSS.

What the excess is
------------------

We printed every pair of ``stress_v`` with its time and its duration above
VDD plus 10 mV, from a copy of the sample_ron deck run at each corner outside
the project's testbenches (schematic). The worst pairs are:

==========  =====================================  ==========  =========
Corner      Worst pair                             Above VDD   Over 10 mV
==========  =====================================  ==========  =========
slow_cold   GATE_ON below VSS against EARLY_B      60 mV       0.60 ns
tt          VDD against GATE_ON below VSS          31 mV       0.50 ns
fast_hot    VDD against GATE_ON below VSS          30 mV       0.49 ns
==========  =====================================  ==========  =========

Every excursion is an edge. PULL, HOLD and EARLY_B rise above VDD by Miller
coupling when their inputs switch, by up to 48 mV at slow_cold, and the bottom
plate and GATE_ON dip up to 30 mV below VSS while XMON charges VG through the
boost capacitor against the on-resistance of XMBOT. The kit's own buffer that
drives SAMPLE does the same, by 9 to 16 mV above VDD and 6 to 12 mV below VSS.
Holding every node that ``stress_v`` reads strictly within the rails would
mean slowing every edge in the block, which buys nothing those devices need.

Limit from the kit
------------------

The SG13G2 Process Specification rates the thin-oxide devices at a gate to
source voltage of at most 1.65 V at 125 C (sections 2.1 NMOS, 2.2 PMOS and
2.3 iNMOS). The same tables give a drain to source breakdown of at least
2.0 V for the NMOS and 2.2 V for the PMOS (BVDSSN013, BVDSSP013), and junction
breakdown of 12 V to the well (BVNPW, BVPNW). We therefore hold ``stress_v``,
which covers gate, drain and source pairs alike, to 1.65 V with the project's
own row ``bootstrap_stress``.

``signoff sim signoff/mbascal.toml sample_ron --corner tt,slow_cold,fast_hot``
(2026-12-24, schematic, 271 s on one core) prints:

==========  ========  ===========  ===============
Corner      VDD       stress_v     vg_peak_v
==========  ========  ===========  ===============
slow_cold   1.08 V    1.1405 V     1.677 V
tt          1.2 V     1.2306 V     1.7107 V
fast_hot    1.32 V    1.35 V       1.8727 V
==========  ========  ===========  ===============

The row is met with 0.3 V to spare. The first rule, every pair within VDD,
is still not met, by the edge excursions above. Tracking (at most 0.0027 mV) and the
MSB16 sampling resistance (at most 303.9 ohm, slow_cold) are unchanged, since
the circuit was not changed.

Gate oxide of the sample switches
---------------------------------

The kit's own Process Specification (``libs.doc/doc/SG13G2_os_process_spec.pdf``,
sections 2.1 to 2.3) states the rating as the measurement condition of each
table, "VGS <= 1,65 V @ 125 C", for the NMOS, PMOS and iNMOS alike. It says
nothing of gate to bulk, and its oxide is 2.45 to 2.85 nm (TGOXNW, TGOXPW).

Every NMOS whose gate is VG has its bulk at VSS, and VG reaches the input plus
about VDD, 1.88 V above VSS at fast_hot with a 0.8 V input. VG is that high
only while the channel is inverted at the input (or at a plate that the
switch is pulling to the input). The inversion layer then screens the bulk,
and the oxide sees the gate against the channel, which is the gate to source
voltage that the kit rates. The rest of VG to VSS falls across the depletion
layer under the channel and the junctions to the substrate (BVNPW, 12 V).

``sample_ron`` prints ``gate_oxide_v`` for the six sample switches of each of
its three VG nodes (both SAMPLE edges and the tracking side, whose MSB16
starts at either reference). Where VG is more than 0.55 V (the kit's highest
short-channel threshold, VTN10x013) above the lower of the input and the
plate, it counts VG against that terminal. Elsewhere it counts the whole gate
to bulk voltage. The row ``sample_gate_oxide`` holds it to 1.65 V.
``signoff sim signoff/mbascal.toml sample_ron --corner C`` (2026-12-24,
uncommitted tree on top of 8f1cd93 that was committed as fe39713, schematic)
gives:

==========  ==============  ===========  ===========
Corner      gate_oxide_v    stress_v     vg_peak_v
==========  ==============  ===========  ===========
slow_cold   1.313 V         1.166 V      1.691 V
tt          1.315 V         1.302 V      1.777 V
fast_hot    1.340 V         1.430 V      1.879 V
==========  ==============  ===========  ===========

``stress_v`` grew by 0.07 V at fast_hot, because the bootstrap no longer loses
boost charge at the start of tracking (design note "Bootstrap boost and the
SAMPLE edge").

What is left
------------

The channel's potential is taken from the switch's terminals, not read from
the device, and the 0.55 V threshold is the kit's limit at tt, not a
per-corner value. A switch that left its channel off while VG was high would
be counted gate to bulk and fail the row.
