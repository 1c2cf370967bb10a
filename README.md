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
 CLK RST_N CAL_EN ALPHA_IN OFFSET_IN ── sar_sequencer (SystemVerilog) ◄───────────┘
                                          ├─ SAMPLE UP DN TOPRST to drivers and top_reset
                                          └─ DOUT[9:0] DOUT_VALID CAL_DONE ALPHA_OUT OFFSET_OUT
```

## Results

The figures below come from the clean-clone run of `.ci/run` on tree
4c22674 (2026-12-24, `signoff run signoff/mbascal.toml`). It gave SIGNOFF
PASS on `cdac` and SIGNOFF OPEN on `mbascal`, where every row of the
specification is met and two of the project's own rows miss (see "What is
open"). Both sides' bridge arrays are the drawn `cdac` cell,
extracted (capacitance only), and every other block is schematic with
estimated wire loads. The model rows come from the real-number model with
the extracted array's weights and the comparator's offset and noise rerun
at the same corner. Each figure is the worst over tt, slow_cold (ss,
1.08 V, -40 C) and fast_hot (ff, 1.32 V, 105 C) unless the row says
otherwise. `doc/datasheet.rst` has every corner's figures, the area and the
plots.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| sndr: -1 dBFS sine at 999.3 kHz, after calibration | at least 56 dB | 58.33 dB | fast_hot | model, bench `model` |
| dnl after calibration, worst of nominal and ±8 mV offset | at most 0.7 LSB | 0.437 LSB | every corner | model, bench `model` |
| missing_codes after calibration | 0 | 0 | every corner | model, bench `model` |
| dnl_uncalibrated (alpha 1, no preset) | printed | 1.0 LSB | every corner | model, bench `model` |
| alpha_conversions: calibration frames until alpha is held | at most 8 | 8 | every corner | extracted array, bench `whole` |
| alpha_step: measured w against w from the loaded array | at most 1 code | 0.104 code | fast_hot | extracted array, bench `whole` |
| function: code error, eight DC inputs, after calibration | at most 2 LSB | 1 LSB | tt | extracted array, bench `whole` |
| agreement: model against transistors, same eight inputs | at most 1 LSB | 0 LSB | every corner | extracted array and model, bench `whole` |
| function_tt: two DC inputs, sequencer as kit cells | at most 2 LSB | 0 LSB | tt | extracted array, bench `whole_tt` |
| supply_current at 1.2 V and 2 MS/s | at most 400 uA | 127.7 uA | tt | extracted array, bench `whole_tt` |
| noise: comparator input-referred, from .noise | at most 400 uV rms | 207.1 uV | fast_hot, 105 C | schematic, bench `comparator_noise` |
| offset: mean ± 3 sigma, 30 fixed-seed samples | within ±8 mV | -5.14 to +5.32 mV | tt | schematic, bench `comparator_offset` |
| startup: bias to 5% of its current | at most 2 us | 0.064 us | slow_cold | schematic, bench `startup` |
| logic_bench: failures of the self-checking bench | 0 | 0 | Cp 0 and 6.4 Cu, w 24 to 32 | model with an ideal bridge, bench `logic` |
| logic_reset: outputs unknown after reset | 0 | 0 | RTL | Icarus, bench `logic` |
| route: routing violations after the stock OpenROAD flow | 0 | 0 | | routed sequencer, bench `flow` |
| setup_slack, 5% derate | at least 0 ns | 3.094 ns | slow Liberty (fast 3.431) | routed sequencer with its SPEF, bench `flow` |
| hold_slack, 5% derate | at least 0 ns | 0.099 ns | fast Liberty (slow 0.306) | routed sequencer with its SPEF, bench `flow` |

The stretch rows are printed: SNDR reaches 58.3 to 58.7 dB against 59 dB,
and the comparator noise meets 250 uV. On transistors the calibration
found w = 26.749 at every corner (ALPHA_OUT 1.1963, P = 0) against the
circuit's own w of 26.812 to 26.868 (LSB16's weight, 16.016 to 16.017 codes,
plus the step) read from the residues at the calibration strobes. The project's own rows, from the same run, are:

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| calibration_error: engine's w against the circuit's own w (LSB16's weight plus the step) | at most 0.25 code | 0.119 code | fast_hot | extracted array, bench `whole` |
| model_step: MSB1 of the model's weights against the circuit's own w | at most 0.05 code | 0.0042 code | fast_hot | extracted array and model, bench `whole` |
| circuit_dnl: model ramp at the transistors' ALPHA_OUT and P | at most 0.7 LSB | 0.437 LSB | every corner | model, bench `whole` |
| circuit_missing_codes: the same ramp | 0 | 0 | every corner | model, bench `whole` |
| lsb_weight: 32 / w of the model's weights, the extracted array as the core loads it | at least 1.0 | 1.1917 | fast_hot | extracted array, bench `model` |
| comparator_memory: trip point kept from the last decision | at most 25 uV | 4.4 uV | slow_cold, -40 C, after full scale | schematic, bench `comparator_memory` |
| kickback: charge a decision leaves on a floating TOP | at most 0.1 LSB | 0.0005 LSB | slow_cold, -40 C | extracted array, schematic comparator and drivers, bench `floating_top` |
| memory_floating: trip point kept on a floating TOP, after one, 16 and full-scale codes | at most 25 uV | 63.3 uV, unmet (25.8 uV at 27 C) | fast_hot, 105 C, after full scale | extracted array, schematic comparator and drivers, bench `floating_top` |
| tail_margin, 0.4 V common mode | at least 50 mV | 75.2 mV | slow_cold, 27 C | schematic, bench `comparator_noise` |
| tail_margin_high, 0.45 V common mode | at least 50 mV | 27.1 mV, unmet | slow_cold, 27 C | schematic, bench `comparator_noise` |
| preamp_gain | at least 10 | 11.73 | fast_hot, 105 C | schematic, bench `comparator_noise` |
| decision_time, 0.1 LSB after full scale | at most 5 ns | 1.58 ns | slow_cold, -40 C | schematic, bench `comparator_noise` |
| startup_held, startup_slow | at most 2 us | 0.064 us | slow_cold | schematic, bench `startup` |
| reference_settling, MSB16 step, read on TOP's differential | at most 12 ns | 9.75 ns | slow_cold | extracted array, schematic drivers and comparator, bench `dac_settle` |
| vcm_settling | at most 12 ns | 11.44 ns | tt | extracted array, schematic drivers and comparator, bench `dac_settle` |
| sample_resistance, MSB16 path | at most 1000 ohm | 285 ohm | slow_cold | schematic, bench `sample_ron` |
| bootstrap_stress: largest voltage between two terminals of a bootstrap device on a boosted node or the MSB16 sample switch (the delay line is not read) | at most 1.65 V | 1.43 V | fast_hot | schematic, bench `sample_ron` |
| sample_gate_oxide: gate to channel while on, gate to bulk while off | at most 1.65 V | 1.34 V | fast_hot | schematic, bench `sample_ron` |
| sample_edge_boost: VG's boost, SAMPLE rising in 0.15 ns against 0.42 ns | at most 5 mV | 1.76 mV | slow_cold | schematic, bench `sample_ron` |
| front_end_thd: held charge of a -1 dBFS 937.5 kHz sine, 32 frames | at most -66 dBc | -104.5 dBc | slow_cold | extracted array, schematic front end and comparator, bench `front_end` |

The limit of bootstrap_stress and sample_gate_oxide is the thin-oxide rating
of the SG13G2 Process Specification, sections 2.1 to 2.3, which gives it
as gate to source. VG reaches 1.88 V above VSS at fast_hot, but only while
the switch's channel is inverted and sits at the input, so the oxide then
sees VG against the channel (design note "Bootstrap overstress").
front_end_thd judges the held charge, which is what the search converts;
read as the top plates' voltage the same samples give -56 to -63 dBc,
because the comparator's input capacitance changes with the swing (design
note "Sampling front end with a moving input"). In the calibration frames of `whole` TOP's
differential still moves by 722, 1696 and 80 uV (tt, slow_cold, fast_hot)
between the equaliser's release and the strobe.

The drawn array's figures are from `signoff run signoff/cdac.toml` on
2026-12-24, recorded at tree 64894e8, extracted layout, with the array loaded as in the core (the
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
passives and writes `doc/crossings.rst`, which names its run. The model's
records write `doc/records/`, and each names its command, date and tree:

| Target | Record | Rows (model/records.toml) |
|---|---|---|
| `make model_cal` | the error of the calibrated w against the loaded array's w over 200 noise seeds, at every corner | cal_error: 99.7th percentile of the magnitude at most 0.3 code |
| `make model_cp` | DNL over 0 to 2 Cu on TOPL, at the lowest and highest calibration error of those 200 seeds and at zero | cp_dnl at most 0.7 LSB, cp_missing_codes 0, every case |
| `make model_mc` | the Monte Carlo of the kit's MIM mismatch over 200 dice, with an exact calibration of each die and an ideal bridge for comparison | mc_dnl at most 0.7 LSB, mc_missing_codes 0, mc_sndr at least 56 dB, every die |

`make -k records` runs all three. The Monte Carlo runs six processes for
about 32 minutes, and the other two take a few minutes on two.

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
| `sar_sequencer` | rtl/sar_sequencer.sv | frame, Vcm-based switching, the start-up calibration of alpha and the offset preset, and the gain correction D = 32 M + alpha c, DOUT one frame after its sample |

The sequencer is simulated as RTL in Icarus through ngspice's d_cosim
(`benches/sar_sequencer_cosim.sp`) in `whole`, and as kit cells on
transistors (`build/rtl/sar_sequencer.spice`, written by `rtl/synth.tcl` and
`rtl/write_spice.py`, 619 cells and 5506 transistors) in `whole_tt`. It goes
through the kit's stock OpenROAD flow by `flow/run.py` (bench `flow`, 976
cells on a 40194 um2 die). `whole` calibrates with CAL_EN high from zero
state, and `whole_tt` runs with CAL_EN low and ALPHA_IN from the
capacitances of the extracted array (`mbascal/netlist.py`). The analog
blocks hold 836 transistors. In the last clean-clone run of `.ci/run` on
2026-12-24 (tree 4c22674, 8 cores, empty HOME), all of CI took 2121 s. In
that run `whole` took 1048 to 1134 s of analysis a corner (55,660 to 57,184
timepoints, 187,328 to 198,414 iterations) and `whole_tt` 1394 s (6224
timepoints, 29,561 iterations), with every core busy (design note "Run time
of whole_tt").

The real-number model (`model/mbascal_model.sv` around the same sequencer
RTL, run by `mbascal/model.py`) takes its weights from the netlist that
sign-off hands it and its comparator offset and noise from the comparator
benches rerun at the corner. Bench `logic` runs a self-checking testbench
around it (`benches/logic_tb.sv`).

## Macro ports

| Port | Direction | Notes |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VCM, VREFN | reference | 0.8 V, 0.4 V, 0 V |
| INP, INN | analog in | 0 to 0.8 V each, common mode 0.4 V (at least 0.37 V), full scale ±0.8 V differential |
| CLK | in | 32 MHz, 16 cycles a conversion |
| RST_N | in | asynchronous assert, synchronised release; the first frame starts at the second rising CLK edge after release |
| CAL_EN | in | taken at the reset release: high calibrates, low takes ALPHA_IN and OFFSET_IN |
| ALPHA_IN[10:0], OFFSET_IN[5:0] | in | alpha, unsigned with 10 fraction bits, and the signed preset code; static while running |
| DOUT[9:0], DOUT_VALID | out | offset binary; DOUT_VALID is high in cycle 0 of the frame after the sample, and DOUT is valid only then |
| CAL_DONE, ALPHA_OUT[10:0], OFFSET_OUT[5:0] | out | calibration done, and the alpha and preset code in use |

## Use

```
make          # synthesise the sequencer, draw the array, convert eight DC inputs at tt
make check    # unit tests, then signoff run on every configuration in signoff/
```

In a fresh clone `make` took 18 min 33 s and 1111 CPU seconds (tree
5dd1563, 2026-12-24, beside other simulations on the same machine), nearly
all of it in `whole`. It prints the sequencer's cell and transistor counts
from synthesis, says what `whole` simulates, and then once a minute how far
its transient has got, from the simulated time that the co-simulated
sequencer writes. At the end it prints the figures of `whole` at tt (the calibration's alpha,
measured w and conversions, the code error and the model's agreement) and
the rows alpha_conversions, alpha_step, function and agreement, each met or
missed. It is a simulation of one corner, not a sign-off.

`make layout_picture` redraws `doc/cdac_layout.png`, `make plots` the
model's plots in the datasheet, `make flow` runs the sequencer through the
stock OpenROAD flow into `build/flow`, and `make crossings`, `make
model_cp`, `make model_mc` and `make offset_crossing` rerun the records
outside CI.

`make check` needs `signoff`, the project's sign-off tool, on the PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending` with its
reason. The other tools are ngspice 45 with its XSPICE d_cosim and Icarus
Verilog 13, Yosys with its read_slang front end, Magic and Netgen (through
`signoff`), OpenROAD with the stock flow and its IHP SG13G2 platform under
`$FLOW_HOME` (bench `flow` and `make flow`), Python 3 with pytest and numpy,
matplotlib for `make plots`, the klayout Python module (under `$PYTHON_EXE`
if set), and the IHP SG13G2 kit under `$PDK_ROOT`.

## What is open

`signoff/pending` lists every row, part and check that is not met or not
built, with its reason, and `make check` prints it after `signoff run`.
Every row of the specification is measured and met except the stretch rows,
which gate nothing. Two of the project's own rows miss after three recorded
attempts each:

- memory_floating: after a full-scale residue the floating TOP loses
  charge to the input pair's gate tunnelling current and, at 105 C, to the
  top reset's subthreshold leakage, so the trip point moves 25.8 uV at
  fast_hot, 27 C and 63.3 uV at 105 C against 25 uV. In a conversion this
  is about 0.02 LSB, and the calibration's residues never reach it (design
  note "Memory after full scale on a floating TOP").
- tail_margin_high: at slow_cold and 0.45 V common mode the preamp tail
  keeps 27 mV above its saturation voltage against 50 mV. The datasheet
  therefore asks for an input common mode of 0.37 V or above (design note
  "Preamp tail at a high input common mode").

Two checks of our own are not met: the calibration engine adds 1960
transistors against its budget of 1500 like for like (design notes
"Calibration engine over its transistor budget" and "Calibration: the
quarter read"), and `whole_tt` is not shown within 20 CPU minutes. The
calibration of MSB16 and MSB8, which would raise the Monte Carlo's DNL
yield under MIM mismatch, is not built.

The records' own rows (`make records`, judged by `model/records.toml`) are
listed in `signoff/pending` where they miss. `make model_cal` and `make
model_cp` ran on tree 7328196, with the comparator's equaliser: the
model's calibration error is within 0.3 code at the 99.7th percentile at
every corner (0.260 code worst, fast_hot), and four of the 15 Cp cases at
0.5 Cu or more miss the DNL row, one of them with missing codes. The
Monte Carlo (`make model_mc`, tree fdc332e, before the equaliser, not
rerun) has a DNL yield of 87.5% with each die's own calibration and the
same with an exact one, against 95.5% for an ideal bridge with the same
mismatch.

At each rise of SAMPLE the falls of EARLY and PULL couple the delay line's
DELAY2 below VSS. At fast_hot XMHP2 and XMD2P then exceed the kit's 1.65 V
rating for a fraction of a nanosecond. bootstrap_stress does not read DELAY1
or DELAY2 (design note "Bootstrap overstress"). The bootstrap's boost no
longer depends on how fast SAMPLE rises, since XMSTART waits for the VG
pull-down to let go (design note "Bootstrap boost and the SAMPLE
edge"). Design failures met so far and their fixes are in `doc/notes/`,
and the cases worked through the plan are in `doc/design_review.rst`.
