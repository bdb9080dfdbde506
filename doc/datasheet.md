# nagcalsar datasheet

## 1 Description

nagcalsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2
(sg13_lv devices) for on-die voltage and temperature telemetry beside
switching logic. It runs from a supply of 1.08 to 1.32 V that it shares with
core logic, over -40 to 125 C, with a 16 MHz clock, references of 0.15 and
1.05 V and a 0.6 V common mode supplied from outside. Full scale is ±0.9 V
differential and 1 LSB is 1.758 mV. The output code is offset binary, so the
ideal code of a held input V is floor(512 + V / LSB).

Each input is sampled by a constant-VGS bootstrapped switch onto the top
plates of a split-half binary cap_cmim DAC. A StrongARM latch decides each
bit. At every start-up the latch's offset is trimmed by an 8-bit cap_cmim load
bank behind a series coupling capacitor on each latch output, the two banks
on complementary codes, while a shorting network ties both comparator inputs
to the common mode. The sequencer finds the trim code by successive
approximation on majority votes of five strobes, holds it, and then converts
continuously. The code holds still while the shared supply bounces: under a
60 mV square ripple a held mid-scale input stays within 1 LSB of its
ripple-free code at every corner (section 4).

The macro contains no feedback amplifier and no self-biased block, so no
stability or start-up figure applies to it. Its bias points are set by the
references, the common mode and the clock.

## 2 Pins

The macro's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with core logic |
| VREFP, VREFN | input | references, 1.05 and 0.15 V |
| VCM | input | common mode, 0.6 V |
| VINP, VINN | input | differential analog input, ±0.9 V full scale about VCM |
| CLK | input | 16 MHz conversion clock |
| RST_N | input | asynchronous reset, active low; release starts a calibration |
| DOUT[9:0] | output | conversion result, offset binary |
| DOUT_VALID | output | high for one cycle while DOUT holds a new result |
| CAL_DONE | output | high once the trim code is found |
| TRIM_SATURATED | output | high after calibration when the trim code is 0 or 255 |

## 3 Operation

### 3.1 Calibration

Calibration starts when RST_N is released. Two cycles synchronise the
release and ten more let the plates and the shorting network settle. Each of
the eight trim bits then takes one settling cycle and five strobes, and the
bit is kept when at least three of the five decisions are high. While CAL is
high a centring unit moves the trip by half a step, so the search that stops
on the last code below the flip ends within half a step of zero. CAL_DONE
rises on the 61st clock edge after release, within the 64 cycles allowed.
The trim code is held until the next reset, so the residual offset of
section 4 holds at the supply and temperature of the calibration. A reset
recalibrates after either has moved. A reset in mid-conversion leaves the top
plates apart, and the shorting network clears them before the first vote.

### 3.2 Conversion

A conversion takes 16 cycles of CLK (1 µs). The timing is given in the
following table, in cycles of the conversion.

| Cycles | Event |
|---|---|
| 0 to 4 | SAMPLE high from the start of cycle 0; the input is tracked on the top plates |
| 4, falling edge | SAMPLE falls after 4.5 cycles; the input is held |
| 5 to 14 | one strobe a cycle; decision k sets DOUT bit 9 - k and, for k up to 8, moves DAC bit 8 - k on the falling edge |
| 15 | DOUT updated, DOUT_VALID high for one cycle |

## 4 Characteristics

The figures of the table below come from the whole sign-off run that CI made
on a clean clone of commit a686bbe on 2026-12-25 (`.ci/run`), unless the
source column names another run. "Extracted comparator" means that the drawn
comparator's extraction, with its parallel devices merged, stands in for the
comparator while the other blocks are schematics. The corners are tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V,
125 C, bcs passives). Mismatch rows give the range over ten fixed seeds.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Residual offset after calibration | 10 seeds a corner, at the calibration's supply and temperature | ±1.76 mV | -0.29 to 0.25 | -0.02 to 0.20 | -0.20 to 0.37 | extracted comparator |
| Offset before trim | reset code, 10 seeds | reported | -2.64 to 5.95 | -2.12 to 6.12 | -3.04 to 7.41 | extracted comparator |
| Trim range, positive and negative | nominal | ±45 mV | +70.4, -71.1 | +54.9, -55.6 | +84.7, -85.2 | extracted comparator |
| Trim range | Magic's whole netlist, signoff/comparator.toml | 45 mV | 68.0 | 53.9 | 82.0 | extracted comparator |
| Largest trim step | | 1.4 mV | 0.98 | 0.77 | 1.19 | extracted comparator |
| Largest over smallest trim step | | 1.5 | 1.47 | 1.10 | 2.45 (missed) | extracted comparator |
| Change of a 30 mV trim with supply | vdd_min to vdd_max | 12 mV/V | 19.7 (missed) | 10.4 | 32.4 (missed) | extracted comparator |
| Comparator decision | half-LSB input | 12 ns | 3.33 | 6.17 | 2.48 | extracted comparator |
| Calibration | reset release to CAL_DONE | 64 cycles | 61 | 61 | 61 | extracted comparator |
| Calibration after a reset in cycle 15 | trim code difference, cycles, calibrations ending at code 0 or 255 | 1 code, 64 cycles, none | | 0, 61, 0 | | extracted comparator |
| DC code error | -0.8, -0.4, 0, +0.4, +0.8 V | ±2 LSB | 0.5 | 0.5 | 0.5 | extracted comparator |
| Code shift under supply ripple | 60 mV square, 5.3 MHz, 1 ns edges, ripple from the end of the first conversion, mid-scale, 8 conversions | ±1 LSB | 0 | 0 | 0 | extracted comparator |
| Power | 1 MS/s, VDD, references and the routed sequencer, +0.4 V | 200 µW | 60.2 | | | analog on transistors (extracted comparator, others schematic), logic from the kit's tt Liberty with the activity of the same run |
| Sequencer power | the same run | 40 µW | 35.5 | | | routed netlist, tt Liberty |
| Sampler oxide voltage | rippled supply | 1.65 V | 1.49 | 1.50 | 1.51 | schematic |
| Sampler distortion | -1 dBFS near Nyquist, rippled supply | -72 dB | -85.9 | -80.7 | -89.8 | schematic |
| SNDR | -1 dBFS near Nyquist, 4096 points | 56 dB, stretch 58.5 | 60.6 | 60.7 | 60.4 | model |
| DNL yield | 200 mismatch draws, DNL within 0.8 LSB, no missing code | 95 % | 100 | 100 | 100 | model |
| Model against transistors | the five DC codes | 1 LSB | 1 | | | model and extracted comparator |

At tt the five DC inputs convert to codes 56, 284, 512, 739 and 967 on the
transistors, and to 56, 284, 511, 739 and 967 on the model. The input of 0 V
lies on the edge between codes 511 and 512, where the model's comparator noise
decides. The step ratio and the trim's change with supply miss their limits
and stand on the project's pending list.

## 5 Model figures

The model (model/) converts with the DAC's capacitors as the netlist draws
them, the top-plate load, kT/C, the sampler's harmonics, the residual offset
of a simulated start-up trim, the comparator's noise and the supply ripple's
shift of the trip. Its parameters come from the model bench's own decks at
each corner, on the extracted comparator. The residual comes from trip
points simulated at trim codes 0, 127, 128 and 255 and with CAL high, with the
search and votes done in the model. The trip between those codes is taken as
straight, which leaves out the series law's bending of the steps (the sweep
in section 6).

The comparator's noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The
stand-in is the input pair with its tail switch, clock high, each X node held
0.2 V below the supply, and the cross-coupled pairs left out. Its
input-referred density is weighted by the window of an integrator over the
integration time, which a decision transient gives as the time from the
strobe's edge until the outputs' common mode has fallen 0.3 V. The figures
of the model bench in the run of `make datasheet` described below are given
in the following table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Integration time (ns) | 0.61 | 1.07 | 0.45 |
| Comparator input noise, estimate (µV rms) | 140 | 99 | 198 |
| kT/C, differential (µV rms) | 22.8 | 19.2 | 27.7 |
| Top-plate load beside the DAC (fF a side) | 34.3 | 34.5 | 34.2 |
| Gain error at ±0.8 V (LSB) | 0.08 | 0.00 | 0.18 |
| Sampler third harmonic (dBc) | -137 | -117 | -125 |
| Trim code found | 127 | 127 | 127 |
| SNDR, -1 dBFS, 497.8 kHz (dB) | 60.6 | 60.7 | 60.4 |
| SNDR with the supply ripple (dB) | 60.6 | 60.7 | 60.4 |
| Largest DNL over 200 draws (LSB) | 0.16 | 0.15 | 0.16 |

The sampler's harmonics are taken at 468.75 kHz at a steady supply, where
they lie below the simulation's own floor of about -98 dBc; the sampler
bench's distortion under supply ripple is the figure of section 4. The
spectrum below is the model's 4096-point record at ff_hot, the corner with
the lowest SNDR. The DNL histogram shows the largest |DNL| of each of 200
mismatch draws at every corner.

![Model spectrum](model_spectrum.png)

![Model DNL](model_dnl.png)

A longer model run, 65536 points and 2000 draws at every corner, is recorded
in doc/model_long.md (`make model-long`).

## 6 Offset trim

The trip point of the extracted comparator against its trim code at tt is
shown below, from the sweep bench (benches/trim_sweep.sp, 18 codes). The
steps are largest at the ends of the code range, where the coupling
capacitor's series law bends the curve.

![Trim trip against code](trim_trip.png)

The codes against input below come from the model at tt, with the five
transistor codes of the agreement run. The lower panel gives each transition
level's error from its ideal place.

![Codes against input](codes_input.png)

## 7 Area and power

The drawn comparator with both trim banks covers 14,781 µm² (135.6 by
109.0 µm, signoff/comparator.toml). The routed sequencer's die is 149.6 by
149.6 µm with 4,634 µm² of cells at 37 % utilisation (the flow run of
`make all`): 51 flip-flops, 7 clock gates and a clock tree of sg13g2_buf_2. The rest is
estimated from its capacitors, which dominate it, and has not been drawn: the
two DACs' cap_cmim (20,700 µm²), the reference and common-mode decoupling
(30,100 µm²), the two supply decoupling tiles with the MOS capacitor under
the cap_cmim (4,100 µm²) and the samplers' boost capacitors (1,300 µm²), or
56,200 µm² of capacitor. With a third added for spacing and wiring and the
switches, drivers and interface cells, the estimate for the analog core is
about 75,000 µm², and for the macro about 0.12 mm².

Power at 1 MS/s and tt is given in the following table, from the power
bench of the sign-off run: the whole macro converting +0.4 V, with the
routed sequencer in the macro on the kit's Verilog cell models, over the two
whole conversions after calibration. The analog pins are counted at each pin
as drawn. The logic's share is OpenSTA's report on the routed netlist, its
SPEF and the kit's tt Liberty with the switching activity of the same run.

| Share | Power (µW) | Source |
|---|---|---|
| VDD, analog core and interface cells | 9.74 | extracted comparator, others schematic |
| VREFP | 13.05 | extracted comparator, others schematic |
| VREFN, sunk | 1.99 | extracted comparator, others schematic |
| VCM | below 0.001 | extracted comparator, others schematic |
| Sequencer logic (VDD) | 35.5 | routed netlist, tt Liberty, activity of the same run |
| Whole macro | 60.2 | sum |

OpenSTA's vectorless estimate of the same netlist (inputs at an activity of
0.5) is 102.1 µW, and before its clocks were gated the sequencer drew 121 µW
with the activity of a gate-level run. The figure of merit P / (2^ENOB fs)
is 68.6 fJ per conversion step at tt, with ENOB from the model's SNDR of
60.6 dB.

The sequencer alone on the kit's transistor netlists, with each net's
wiring capacitance from the SPEF and driven at CLK, RST_N and DEC by the
waveforms that the power bench recorded, draws 27.05 µW over the same window
(`make logic-transistors`, 105 CPU-min), 0.76 of OpenSTA's 35.48 µW. Single
cells on the kit's SPICE agree with the Liberty's conditional tables within
about 10 %, but the Liberty also gives each flip-flop input pin an
unconditional internal-power group, which OpenSTA adds to the conditional
ones, and the kit's SPICE cells carry no wiring inside the cell. The power
row reads OpenSTA's figure, which errs high (Design failures, section 31).

## 8 Layout

The comparator and both trim banks are drawn (layout/comparator.py). The two
banks' 512 units share one 16 by 32 array ringed by dummy units, the input
pair and both cross-coupled pairs are common-centroid rows with dummies, and
OUTA and OUTB run as a mirrored pair. The extraction puts 24.56 fF of wiring
on OUTA and 24.34 fF on OUTB, a difference of 0.14 mean trim steps.

![Comparator layout](comparator_layout.png)

The sequencer is placed and routed by the kit's stock OpenROAD flow
(flow/run.sh). With a 5 % derate it has 9.68 ns of setup slack at the slow
corner and 0.130 ns of hold slack at the fast corner, with no routing,
antenna or electrical-rule violation. Every register that holds its value
is clocked through the kit's latch-based clock gate, sg13g2_lgcp_1, and
STROBE leaves through one of them, so it is a clean copy of the clock's
high phases. The kit has no flip-flop without a reset pin, so the registers
that need no reset use sg13g2_dfrbpq_1 with the pin tied high. The
testbench passes on the routed netlist in Icarus with the kit's Verilog cell
models, without delays.

## 9 Runs behind the figures

The figures above come from these runs.

| Run | Command | Source of the figures |
|---|---|---|
| Sign-off run of commit a686bbe | `.ci/run` on a clean clone | section 4 (extracted comparator, schematics and model as its source column says); section 7, the comparator's area (drawn layout), the sequencer's die (flow run of `make all`) and the macro's power by share (power bench: extracted comparator, other blocks schematic, routed sequencer by OpenSTA with the tt Liberty); section 8, the wiring of OUTA and OUTB (extracted comparator) and the flow's slack and violations |
| Transistor check of the logic power | `make logic-transistors` on the power bench's record at tt as of commit 39d9c61 | section 7, the sequencer alone on the kit's transistor netlists with its SPEF capacitance |
| Datasheet runs | `make datasheet` at commit 4efa725 on 2026-12-25 (model bench at every corner, trim sweep and agreement at tt) | sections 5 and 6 and the plots: the model's figures (model, parameters from the extracted comparator and schematics) and the trim sweep (extracted comparator) |
| Long model run | `make model-long` at commit 4efa725 | doc/model_long.md |
