# mbascal

mbascal is a 10-bit, 2 MS/s differential SAR ADC hard macro in IHP SG13G2 for
the telemetry path of a power-management chip. It samples on the bottom
plates of two bridge capacitor DACs, resolves eleven raw decisions with
Vcm-based switching, and corrects the LSB array's weight digitally. The
attenuation capacitor is drawn about 20% above its ideal 32/31 units, so the
LSB array never weighs less than ideal whatever parasitic its top plate
carries, and the LSB array's five bits are multiplied by a gain factor alpha
before the word is rounded to 10 bits.

```
 INP ─┬─[bootstrap P]── VGP ──┐                   ┌─ TOPP ─┐
      └─────────────────── drivers P ── cdac P ───┤        ├─ comparator ── DEC ─┐
 INN ─┬─[bootstrap N]── VGN ──┐  (x11)             │        │   (preamp, latch)   │
      └─────────────────── drivers N ── cdac N ───┴─ TOPN ─┘         ▲           │
 VREFP VCM VREFN ───────── drivers, top_reset           bias ─────────┘           │
 CLK RST_N CAL_EN ALPHA_IN ──────────── sar_sequencer (SystemVerilog) ◄───────────┘
                                          ├─ SAMPLE UP DN TOPRST to drivers and top_reset
                                          └─ DOUT[9:0] DOUT_VALID CAL_DONE ALPHA_OUT
```

## Results

The converter's figures are from one `signoff run signoff/mbascal.toml` of
this tree on 2026-12-24 (report in `build/signoff/mbascal/`). Both sides'
bridge arrays are the drawn `cdac` cell, extracted (capacitance only). Every
other block is schematic with estimated wire loads, and no figure comes from
the model, which is not built. Each figure is the worst over the corners tt,
slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 105 C) unless the row
says otherwise.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function: largest code error, eight DC inputs from -0.75 to +0.75 V, sequencer in Icarus | at most 2 LSB | 1 LSB | tt, fast_hot | extracted array, bench `whole` |
| function_tt: largest code error, two DC inputs, sequencer as kit cells on transistors | at most 2 LSB | 0 LSB | tt | extracted array, bench `whole_tt` |
| supply_current at 1.2 V and 2 MS/s, references excluded | at most 400 uA | 118.2 uA | tt | extracted array, bench `whole_tt` |
| noise: comparator input-referred, estimated from .noise | at most 400 uV rms | 205.5 uV | fast_hot, 105 C | schematic, bench `comparator_noise` |
| offset: mean ± 3 sigma, 30 fixed-seed samples | within ±8 mV | -4.92 to +5.04 mV | tt | schematic, bench `comparator_offset` |
| startup: bias to 5% of its current | at most 2 us | 0.064 us | slow_cold | schematic, bench `startup` |
| logic_reset: outputs unknown after reset | 0 | 0 | RTL | Icarus, bench `logic` |
| sndr, dnl, missing_codes, agreement | | not measured | | the model is not built |
| alpha_conversions, alpha_step | | not measured | | the calibration engine is not built |
| logic_bench, route, setup_slack, hold_slack | | not measured | | the model and the flow are not built |

The noise stretch row (250 uV) is met as well. The project's own rows, from
the same run, are: the bias also starts within 0.064 us with the supply
already up and after a 10 ms ramp; the preamp tail keeps at least 75 mV above
saturation, the preamp gain is at least 11.7, and a 0.1 LSB decision takes at
most 1.9 ns (schematic); an MSB16 reference step settles in 2.7 ns and the
move to VCM in 5.2 ns at slow_cold (extracted array, schematic drivers); the
MSB16 sampling path is at most 346 ohm from 0 to 0.8 V, and no bootstrap
device or MSB16 sample switch sees more than 1.36 V between two terminals,
against the 1.65 V that the SG13G2 Process Specification (sections 2.1 to
2.3) allows the thin-oxide devices (schematic). From the extracted array,
`mbascal/netlist.py` reads w = 26.73 LSB-array codes and alpha = 1.1973 at
tt, which `whole` sets on ALPHA_IN.

The drawn array's figures are from `signoff run signoff/cdac.toml` on
2026-12-24, extracted layout, with the array loaded as in the core (the
comparator's input, both top resets and 5 fF of wire on TOP):

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| dnl: worst over calibrated w within ±0.3 code of the measured w | at most 0.7 LSB | 0.422 LSB | 0.422 LSB | 0.422 LSB |
| w_fraction: fractional part of w (own row) | 0.7 to 0.95 | 0.821 | 0.795 | 0.853 |
| w_limit: w, the MSB1 step in LSB-array codes (own row) | at most 31.95 | 26.821 | 26.795 | 26.853 |
| alpha = 32 / w | printed | 1.1931 | 1.1942 | 1.1917 |

The cell is 69.25 x 65.45 um (4532 um2), with zero DRC errors in the kit's
deck and an LVS match. `make crossings`, outside CI, runs each block's
shortest bench at four crossings of process, supply, temperature and
passives and writes `doc/crossings.rst`, which names its run.

## Blocks

| Cell | File | What it is |
|---|---|---|
| `bootstrap` | spice/bootstrap.sp | gate booster of one side; VG is about VDD above the input while SAMPLE is high |
| `cdac` | spice/cdac.sp, layout/cdac.py | one side's bridge array of 4 x 4 um MIM units: MSB 16, 8, 4, 2, 1 and a sampling unit on TOP, LSB 16, 8, 4, 2, 1 and a termination on TOPL, Ca of 4.48 x 4.48 um between them, placed on the extracted array; drawn common-centroid with a ring of dummies (`doc/cdac_layout.png`) |
| `sample_done` | spice/sample_done.sp | four-stage sampling-done delay of one side, DONE and DONE_B |
| `dac_driver` | spice/dac_driver.sp | MSB-array bottom-plate switches (sample NMOS on VG, VREFP PMOS, VCM NMOS, VREFN NMOS) with break before make, timed by the side's DONE, sized by `size` |
| `lsb_driver` | spice/lsb_driver.sp | LSB-array VCM, VREFP and VREFN switches with break before make, sized by `size` |
| `sample_driver` | spice/sample_driver.sp | sample and VCM switches of the sampling unit |
| `top_reset` | spice/top_reset.sp | two NMOS that hold TOP and TOPL at VCM while tracking; their opening is the sampling instant |
| `comparator` | spice/comparator.sp | resistively loaded PMOS-input preamplifier, PMOS-input StrongARM latch and SR latch |
| `bias` | spice/bias.sp | constant-gm bias with start-up for the preamplifier tail |
| `mbascal_core` | spice/mbascal_core.sp | the macro: both sides, comparator, bias, sequencer and the kit buffers between logic and analog |
| `sar_sequencer` | rtl/sar_sequencer.sv | frame, Vcm-based switching and the gain correction D = 32 M + alpha c, DOUT one frame after its sample |

The sequencer is simulated as RTL in Icarus through ngspice's d_cosim
(`benches/sar_sequencer_cosim.sp`) in `whole`, and as kit cells on
transistors (`build/rtl/sar_sequencer.spice`, written by `rtl/synth.tcl` and
`rtl/write_spice.py`) in `whole_tt`. The calibration engine is not built
yet: the sequencer always takes ALPHA_IN, CAL_DONE stays low and ALPHA_OUT
shows ALPHA_IN. The benches set ALPHA_IN from the capacitances of the
netlist that sign-off hands them (`mbascal/netlist.py`), which is the
extracted array since it is drawn. The analog blocks hold 791 transistors,
and `whole` takes 273 to 292 s of analysis a corner and `whole_tt` 867 s in
the run above.

## Macro ports

| Port | Direction | Notes |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VCM, VREFN | reference | 0.8 V, 0.4 V, 0 V |
| INP, INN | analog in | 0 to 0.8 V each, common mode 0.4 V, full scale ±0.8 V differential |
| CLK | in | 32 MHz, 16 cycles a conversion |
| RST_N | in | asynchronous assert, synchronised release; the first frame starts at the second rising CLK edge after release |
| CAL_EN, ALPHA_IN[10:0] | in | ALPHA_IN is unsigned with 10 fraction bits; CAL_EN has no effect yet |
| DOUT[9:0], DOUT_VALID | out | offset binary; DOUT_VALID is high in cycle 1 of the frame after the sample |
| CAL_DONE, ALPHA_OUT[10:0] | out | low, and ALPHA_IN, until the calibration engine is built |

## Use

```
make          # synthesise the sequencer, draw the array, convert eight DC inputs at tt
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make layout_picture` redraws `doc/cdac_layout.png`, and `make crossings`
reruns the crossings record.

`make check` needs `signoff`, the project's sign-off tool, on the PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending` with its
reason. The other tools are ngspice 45 with its XSPICE d_cosim and Icarus
Verilog 13, Yosys with its read_slang front end, Magic and Netgen (through
`signoff`), Python 3 with pytest and numpy, the klayout Python module (under
`$PYTHON_EXE` if set), and the IHP SG13G2 kit under `$PDK_ROOT`.

## What is open

`signoff/pending` lists every row, part and planted fault that is not met
or not built, with its reason. The rows on the real-number model (SNDR, DNL,
missing codes, agreement), the calibration rows on transistors and the logic
bench wait for the model and the calibration engine. The OpenROAD flow of
the sequencer and the datasheet are not built.

The specification asks for a script of our own that measures the kit's rules
LU.b and the wide-line spacing. We have not written it, because both rules
are part of the kit's DRC deck that `signoff` runs on every drawn cell (LU.b
in its latch-up rules, M1.e, Mn.e and the TopMetal2 wide spacing in its
metal rules), and the project writes no copy of a check that `signoff`
makes. It stays in `signoff/pending` as not written.

The bootstrap's logic edges overshoot VDD by up to 60 mV for under 0.6 ns,
which stays within the kit's rating (design note "Bootstrap overstress"),
and its boost depends on how fast SAMPLE rises (design note "Bootstrap
boost and the SAMPLE edge"). Design failures met so far and their fixes are
in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
