# nagcalsar

nagcalsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2,
built from sg13_lv devices, for on-die voltage and temperature telemetry beside
switching logic. It runs from a shared 1.08 to 1.32 V supply over -40 to
125 C, with a 16 MHz clock, references of 0.15 and 1.05 V and a 0.6 V common
mode from outside. Full scale is ±0.9 V differential and 1 LSB is 1.758 mV.
The output code is offset binary, so the ideal code of an input V is
511.5 + V / LSB.

A constant-VGS bootstrapped switch on each side samples the input onto the top
plates of a split-half binary cap_cmim DAC, whose bottom plates are driven by
inverters between the references. A StrongARM latch decides each bit. Its
offset is trimmed at every start-up by an 8-bit cap_cmim load bank behind a
series coupling capacitor on each latch output, the two banks on
complementary codes, while a shorting network ties both comparator inputs to
common mode. The macro carries its own supply decoupling, two 21 pF tiles of
a MOS capacitor under a cap_cmim. The comparator with its trim banks is drawn
(135.6 by 109.0 um) and signed off on its extracted netlist. A
SystemVerilog sequencer finds the trim code by successive approximation on
majority votes of five strobes, holds it, and then converts continuously.
Every register of the sequencer that holds its value has its clock gated
through the kit's latch-based gate, and the routed sequencer runs inside the
macro's power bench on the kit's cell models. A
Python model, whose parameters come from its own block runs at each corner,
carries the figures that transistor runs are too long for. The datasheet is
doc/datasheet.md.

## 1 Block diagram

```
 VINP -[sampler]--+-- TOPP ---------------+
                  |                       |            TRIM[7:0]
          [cdac P: a/b halves, drivers]   |                |
                                          +--[input_short]-+-- VCM   (CAL)
          [cdac N: a/b halves, drivers]   |                |
                  |                       +--[comparator, trim banks, NOR latch]-- DEC
 VINN -[sampler]--+-- TOPN ---------------+                ^ STROBE
                                                           |
 CLK, RST_N --> [sar_sequencer] --> SAMPLE, CAL, STROBE, LOWP[8:0], LOWN[8:0],
                                    TRIM[7:0], DOUT[9:0], DOUT_VALID, CAL_DONE, TRIM_SATURATED
```

## 2 Results

The figures below come from one whole sign-off run as CI makes it (`.ci/run`
on a clean clone of commit a686bbe on 2026-12-25, with an empty HOME). It took
27 min 25 s on 8 cores and 140 CPU-minutes by `/usr/bin/time`. Each row is
given at the nominal device models unless a range over mismatch samples is
given. The source column says which netlist the figure comes from: "extracted
comparator" means that the drawn comparator's extraction, with its parallel
devices merged, stands in for the comparator while the other blocks are
schematics; signoff's own table calls these rows "on the schematic" for that
reason. The whole run misses the 120 CPU-minutes and 25 minutes aimed at,
which stand on the pending list (ci_cpu_time).

| Row | Bench figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| sampler_on_resistance | sampler.ron_max_ohm | at most 500 Ohm | 64.2 | 85.1 | 62.9 | schematic |
| sampler_drain_source | sampler.vds_max_v | at most 1.65 V | 1.352 | 1.402 | 1.482 | schematic |
| sampler_oxide | sampler.oxide_max_v | at most 1.65 V | 1.492 | 1.497 | 1.510 | schematic |
| sampler_distortion | sampler.thd_db | at most -72 dB | -85.9 | -80.7 | -89.8 | schematic |
| offset_pretrim | comparator.offset_mv | reported | -2.64 to 5.95 (10 samples) | -2.12 to 6.12 (10 samples) | -3.04 to 7.41 (10 samples) | extracted comparator (merged), others schematic |
| trim_range_positive | comparator.trim_pos_mv | at least 45 mV | 70.41 | 54.87 | 84.72 | extracted comparator (merged), others schematic |
| trim_range_negative | comparator.trim_neg_mv | at most -45 mV | -71.08 | -55.58 | -85.23 | extracted comparator (merged), others schematic |
| trim_range | comparator.trim_range_mv | at least 45 mV | 67.97 | 53.91 | 82.03 | extracted comparator, Magic's whole netlist (signoff/comparator.toml) |
| trim_step | comparator.step_max_mv | at most 1.4 mV | 0.983 | 0.773 | 1.195 | extracted comparator (merged), others schematic |
| trim_step_ratio | comparator.step_ratio | at most 1.5 | 1.471 | 1.101 | 2.446 (missed) | extracted comparator (merged), others schematic |
| decision_time | comparator.decision_ns | at most 12 ns | 3.33 | 6.17 | 2.48 | extracted comparator (merged), others schematic |
| decision_hold | comparator.hold_errors | at most 0 | 0 | 0 | 0 | extracted comparator (merged), others schematic |
| trim_supply | trim.trim_supply_mv_per_v | at most 12 mV/V | 19.7 (missed) | 10.4 | 32.4 (missed) | extracted comparator (merged), others schematic |
| offset_residual | calibration.residual_mv | within ±1.76 mV, at the calibration's supply and temperature | -0.293 to 0.248 (10 samples) | -0.017 to 0.197 (10 samples) | -0.205 to 0.370 (10 samples) | extracted comparator (merged), others schematic |
| calibration_cycles | calibration.cycles | at most 64 | 61 | 61 | 61 | extracted comparator (merged), others schematic |
| dc_codes_typical, dc_codes | adc.code_error_lsb | at most 2 LSB | 0.5 | 0.5 | 0.5 | extracted comparator (merged), others schematic |
| power | power.total_uw | at most 200 uW at tt | 60.2 | not judged | not judged | analog on transistors (extracted comparator, merged, others schematic), logic from the kit's tt Liberty with the activity of the same run, checked against transistors by `make logic-transistors` |
| power_codes | power.code_error_lsb | at most 2 LSB, at tt | 0.056 | not judged | not judged | extracted comparator (merged), others schematic, routed sequencer in Icarus |
| logic_power | power.logic_uw | at most 40 uW, at tt | 35.5 | not judged | not judged | routed sequencer, kit's tt Liberty, activity of the power bench |
| supply_ripple | ripple.code_shift_lsb | at most 1 LSB, ripple from the end of the first conversion | 0 | 0 | 0 | extracted comparator (merged), others schematic |
| ripple_oxide | ripple.oxide_max_v | at most 1.65 V | 1.152 | 1.076 | 1.221 | extracted comparator (merged), others schematic |
| restart_trim | restart.trim_difference | at most 1 code, at ss_cold | not run | 0 | not run | extracted comparator (merged), others schematic |
| restart_cycles | restart.cycles | at most 64, at ss_cold | not run | 61 | not run | extracted comparator (merged), others schematic |
| restart_saturated | restart.saturated | at most 0, at ss_cold | not run | 0 | not run | extracted comparator (merged), others schematic |
| short_settling | plates.settle_ns | at most 625 ns | 109 | 331 | 77 | extracted comparator (merged), others schematic |
| sndr, sndr_stretch | model.sndr_db | at least 56 dB, stretch 58.5 dB | 60.6 | 60.7 | 60.4 | model, parameters from the extracted comparator and schematics |
| dnl_yield | model.dnl_yield_pct | at least 95 % | 100 | 100 | 100 | model, parameters from the extracted comparator and schematics |
| model_agreement | agreement.code_diff_lsb | at most 1 LSB, at tt | 1 | not run | not run | model against the extracted comparator and schematics |
| logic_bench | logic.failures | at most 0 | 0 | - | - | RTL in Verilator |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | - | - | RTL in Icarus |
| gate_level | logic.gate_level_failures | at most 0 | 0 | - | - | routed sequencer in Icarus on the kit's cell models |
| flow_setup_slack | flow.setup_slack_ns | at least 0, slow corner, 5 % derate | 9.68 | - | - | routed sequencer |
| flow_hold_slack | flow.hold_slack_ns | at least 0, fast corner, 5 % derate | 0.130 | - | - | routed sequencer |
| flow_violations | flow.violations | at most 0 | 0 | - | - | routed sequencer |
| latchup_ties | rules.lu_b_violations | at most 0 | 0 | - | - | drawn comparator |
| wide_line_spacing | rules.wide_space_violations | at most 0 | 0 | - | - | drawn comparator |

At tt the five DC inputs of -0.8, -0.4, 0, +0.4 and +0.8 V convert to codes
56, 284, 512, 739 and 967 in the adc bench, with the sequencer's RTL in
Verilator. The drawn comparator has zero DRC errors, matches its schematic in
LVS (577 devices and 15 ports), covers 14,781 um² and carries 1,267 fF of
wiring. OUTA carries 24.56 fF of wiring and OUTB 24.34 fF, a difference of
0.21 fF. All 30 mismatch runs of the comparator bench and of the calibration
bench measured. The trim's change with supply and the step ratio at ff_hot
miss their limits and stand on the pending list. The trim figures come from
the extraction only: the schematic, without the banks' wiring, gives a range
of 265 mV and steps of up to 10.8 mV at tt.

The power bench runs the same macro with the routed sequencer in d_cosim
under Icarus, on the kit's Verilog cell models, from reset through
calibration and three conversions of +0.4 V (codes 739, 739 and 739). Over
the last two conversions the macro draws 60.2 uW at tt: 9.74 uW from VDD into
the analog core and interface cells, 13.05 uW from VREFP, 1.99 uW sunk by
VREFN, none from VCM, and 35.5 uW in the sequencer by OpenSTA with the
activity of the same run (102.1 uW by OpenSTA's vectorless estimate). The
figure of merit P / (2^ENOB fs) is 68.6 fJ per conversion step, with ENOB
9.78 bits from the model's SNDR of 60.6 dB at tt.

Outside CI, `make logic-transistors` ran the routed sequencer alone on the
kit's transistor netlists (337 cells, with each net's SPEF capacitance to
ground), driven at CLK, RST_N and DEC through 200 Ohm by the waveforms that
the power bench recorded at tt as of commit 39d9c61, from reset to the end of the
same window (6.9 us of simulated time, 105 CPU-minutes). Its VDD energy over
the window gives 27.05 uW, 0.76 of OpenSTA's 35.48 uW, so OpenSTA reads 31 %
above the transistors. Single cells on the kit's SPICE agree with the tt
Liberty's conditional tables within about 10 %, but the Liberty also gives
each flip-flop input pin an unconditional internal-power group, which
OpenSTA adds to the conditional ones (a held flip-flop is charged 51.8 fJ a
cycle against 19.1 fJ on transistors), and the kit's SPICE cells carry no
wiring inside the cell, which puts the transistor figure low (Design
failures, section 31). The power row reads OpenSTA's figure, which errs
high. The script of that run stopped after the transient, because the deck
printed its end time to seven digits and the script compared it with the
window's end to nine; the energy was read from the run's own log, and the
check now allows a picosecond.

In the same sign-off run, the model's parameters came from its own decks at
each corner, on the extracted comparator and the other blocks' schematics: the
DAC's capacitors as the netlist draws them, the plates' other loads, the
sampler's harmonics, the comparator's trip at four trim codes and with CAL
high, and its noise, an estimate from .noise on a linear stand-in of the
integration phase (140, 99 and 198 uV rms at tt, ss_cold and ff_hot). The
agreement run converts the five DC inputs to 56, 284, 512, 739 and 967 on the
transistors and to 56, 284, 511, 739 and 967 on the model, where 0 V lies on
the edge between 511 and 512 (the agreement bench, model against extracted
comparator and schematics). The sequencer's testbench made 20,751 checks on
the RTL in Verilator and the same on the routed netlist in Icarus, comparing
every port each cycle with an ungated reference sequencer and every gated
clock's pulse with the clock's high phase.

Outside CI, `make crossings` ran the sampler, comparator, trim, calibration
and adc benches once at each corner crossing that the specification's ranges
allow (Corner crossings), before the calibration bench's search and the
whole-macro benches' tolerances of this run. Every sampler, calibration and
adc row held there. The drawn comparator's trim range falls to 44.2 mV with
ss transistors and bcs passives, and its largest step reaches 1.51 mV at ff,
125 C and 1.08 V. Both stand on the pending list with the step ratio and the
trim's change with supply at the crossings.

In that run the two configurations' simulations took 16 min 28 s side by side,
and the planted faults 7 min 22 s after them. The machine's speed changed
through the day: a whole CI run of commit 39d9c61, before the whole-macro
decks kept trtol at 7 and the mismatch searches were made coarser, took
44 min 56 s and 227 CPU-minutes while the comparator bench ran 1.5 times
slower than in the previous table, and one of 5a49630, whose calibration
bench also kept trtol at 7 (one sample stalled), took 23 min 32 s and 111
CPU-minutes. A last run on 8ad4e0c, which changes only documents and the
pending list, took 24 min 51 s and 121.5 CPU-minutes with the same verdicts.

## 3 Getting started

The macro needs ngspice 45 with d_cosim, Verilator, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA, KLayout, Python 3 with NumPy,
gdstk and pytest (matplotlib for the datasheet's curves), the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The first command sets up the machine and converts the five DC
inputs on the whole circuit at the typical corner, printing each code. The
second runs the tests exactly as CI does.

```
make setup adc
.ci/run
```

`make all` builds the sequencer's d_cosim library, the comparator's layout
and the routed sequencer (build/flow), which the flow and power benches read.
`make test` runs pytest and then `signoff run` on both configurations in
signoff/ side by side: signoff/nagcalsar.toml, which holds every row of the
specification on the whole macro, and signoff/comparator.toml, which signs off
the drawn comparator. `make power` runs the power bench at tt. `make
crossings` runs each block's shortest bench at the corner crossings outside
CI and writes doc/crossings.md, and `make logic-transistors` runs the routed
sequencer alone on the kit's transistor netlists with the pins of a power
bench run, outside CI (section 2). `make
model-long` runs the model's long spectrum and DNL at every corner into
doc/model_long.md, `make datasheet` draws the datasheet's curves, and `make
flow` routes the sequencer by hand. Only a run
whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failure on the pending list, signoff/pending, which CI
prints. A run that ends in SIGNOFF FAIL fails CI.

## 4 Benches

Each bench is a plain ngspice deck in benches/, or a script where stated. The
table lists the CPU time of one run on one thread at tt, measured on
2026-12-25 in `signoff sim` runs of one bench at one corner, four at a time,
with the drawn comparator extracted, and the number of runs that one sign-off
run makes. The column "before" repeats the times of the previous table, which
were measured on a faster machine of the same kind: there the comparator
bench took 1 min 34 s where it takes 2 min 22 s here, and the calibration
bench's former ramp deck 53 s where it takes 1 min 39 s here.

| Bench | Deck | Figures | CPU time at tt | Before | Runs |
|---|---|---|---|---|---|
| sampler | benches/sampler.sp | oxide and drain-source stress, on-resistance, distortion | 41 s | 45 s | 3, and 3 for a fault |
| comparator | benches/comparator.sp | offset, trim range and steps, history, decision time, hold, OUTA and OUTB wiring; offset and history alone in a mismatch sample | 2 min 22 s, 23 s a mismatch sample | 1 min 34 s, 24 s | 3, and 30 mismatch samples |
| trim | benches/trim.sp | trip point of a ±30 mV trim at vdd_min and vdd_max | 2 min 36 s | 2 min 25 s | 3 |
| calibration | benches/calibration.sp | residual offset by a search in one conversion, cycles and trim code after a one-cycle reset | 51 s, 51 s a mismatch sample | 53 s | 33 |
| adc | benches/adc.sp | codes of five DC inputs, power of each pin | 2 min 26 s | 5 min | 3 |
| ripple | benches/ripple.sp | code shift and oxide stress under supply ripple | 4 min 4 s | 6 min 30 s | 3 |
| restart | benches/restart.sp | trim codes of a clean calibration and of one after a reset in mid-conversion, and how many end at 0 or 255 | 2 min 14 s at ss_cold | 3 min 4 s | 1, and 2 for faults |
| plates | benches/plates.sp | top-plate capacitance by contributor, shorting network settling | not measured again | 13 s | 3 |
| rules | layout/rules.py (script) | LU.b and wide-line spacing violations of the drawn comparator | not measured again | 1 s | 1 |
| model | model/bench.py (script with its decks in model/decks/) | the model's parameters from its own block runs, then SNDR, DNL yield and the model's own figures | 2 min 51 s | 1 min 56 s | 3, and 3 for a fault |
| agreement | model/agreement.py (script) | the adc deck's five DC codes on the transistors and on the model | 4 min 46 s | 5 min 51 s | 1 |
| power | benches/power.py (script with benches/power.sp) | power of each analog pin and of the routed sequencer by OpenSTA with the activity of its gate-level run, over two conversions of +0.4 V after calibration; codes | 2 min 43 s | new | 1, and 1 for a fault |
| logic | verif/run.py (script) | failures of the testbench on the RTL in Verilator and on the routed netlist in Icarus, unknown outputs of the Icarus reset test | 37 s | 14 s | 1, and 1 for a fault |
| flow | flow/run.sh report (script) | setup and hold slack, violations and vectorless power of the routed sequencer | 3 s, after 3 min of routing in `make all` | 1 min 29 s on two threads | 1 |
| comparator (signoff/comparator.toml) | benches/trim_range.sp | trim range on Magic's whole netlist of the drawn comparator | not measured again | 2 min 30 s | 3 |
| sweep, outside CI | benches/trim_sweep.sp | trip point at 18 trim codes for the datasheet (`make datasheet`) | not measured again | 3 min 28 s | none |

Four changes cut the CPU. The calibration bench finds its residual by a
search in the ten strobes of one conversion instead of a ramp of up to 80
strobes, and runs 15,600 time points at tt where the ramp ran 24,700. The
whole-macro decks (adc, ripple, restart, agreement, power) run at reltol
1e-3 instead of 1e-4: the adc deck's time points fall from 44,500 to 30,300
with the same five codes and its power within 0.2 %. Each of them with
the sequencer in d_cosim sets xtrtol=7, because ngspice otherwise drops
trtol to 1 for the whole circuit: 24,700 time points instead of 30,300 in
the adc deck with the same codes. The calibration deck keeps trtol at 1,
because at 7 one mismatch sample at ss_cold stopped with "timestep too
small". A mismatch sample of the comparator bench searches its
two trips in 11 and 5 steps (39 and 31 uV) instead of 14 and 7, and the trim
bench searches its supply rows in 9 steps (31 uV) instead of 12. The ripple
bench no longer converts the quiet conversion that no figure read. The figures
before and after are compared in Design failures, section 26; none moved by
more than its resolution.

Seven faults are planted by the sign-off run, each a patch in tests/faults/
applied to a copy of the project. They are listed in the following table.

| Fault | Patch | Caught by |
|---|---|---|
| gate-drive PMOS of the sampler with its well on VDD | sampler_drive_well.patch | sampler bench, row sampler_distortion at ss_cold |
| one bit-6 row of trim bank A given to bank B in the layout script | row_bank_swapped.patch | LVS of the drawn comparator |
| shorting network enabled by the sampling clock's buffer instead of CAL's | short_enable_net.patch | restart_trim: not caught, a listed miss (Design failures, section 20) |
| the same patch, a second entry (short_enable_net_ends) | short_enable_net.patch | restart bench, row restart_saturated (both calibrations end at code 0) |
| drawn length of half a of DAC bit 7 with two digits swapped (2.529 for 2.259 um) | cdac_length_digits.patch | model bench, row sndr (34.7 dB at every corner) |
| majority vote taken with > for >= | majority_threshold.patch | logic bench, row logic_bench (6,347 failures) |
| enable of the DAC groups' clock gate tied on | clock_gate_enable.patch | power bench, row logic_power (49.6 uW against 40), after the sequencer is routed again |

The comparator and trim benches run the comparator alone with its trim
banks, the shorting network and the interface cells. The calibration, adc and
ripple benches run the sequencer's RTL in d_cosim under Verilator through a
wrapper with one input vector and two 21-bit output vectors. The power bench
runs the routed netlist in d_cosim under Icarus through a wrapper with the
same vectors, which writes the netlist's switching activity for OpenSTA.

## 5 Comparator layout

layout/comparator.py draws the comparator and both trim banks with gdstk,
from kit PCells that layout/devices.py makes in KLayout (`make gds`, which
writes build/gds/comparator.gds). The two banks' 512 units and their unit
switches share one 16 by 32 array ringed by dummy units, with each bit's rows
centred on the array's middle row. The input pair and both cross-coupled
pairs are common-centroid rows with dummies at their ends, the coupling
capacitors are mirrored, and OUTA and OUTB run on TopMetal1 as a mirrored
pair. The picture below is drawn by layout/plot.py (`make plot`).

![Comparator layout](doc/comparator_layout.png)

signoff/comparator.toml checks the layout against the kit's DRC deck and the
schematic, extracts its capacitance with Magic and judges the trim range on
that netlist at every corner. The whole-macro configuration simulates the same
extraction with its parallel devices merged by layout/reduce.py (`make
extracted`), which runs five times faster. layout/rules.py measures the kit's
rule LU.b and the wide-line spacing rules with their parallel-run conditions
on the drawn comparator, in the rules bench.

## 6 Files

The files of the macro are listed in the table below.

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block: sampler, cdac, comparator, input_short, decap, sar_core |
| rtl/ | sequencer logic and its clock gate |
| model/ | the Python model, its parameter decks and bench, the agreement bench, the long run and the datasheet plots |
| verif/ | the sequencer's testbench with its behavioural comparator and DAC and an ungated reference sequencer, run in Verilator on the RTL and in Icarus on the routed netlist, and the Icarus reset test |
| flow/ | the sequencer's configuration, constraints and script for the kit's OpenROAD flow, its OpenSTA power script and the writer of its transistor netlist |
| layout/ | the comparator's layout script, its PCell run and picture, the merge of the extraction and the rule script |
| benches/ | ngspice decks, the d_cosim wrappers of the sequencer (RTL in Verilator, routed netlist in Icarus), the figure, power and transistor-check scripts, the crossings configuration and script |
| signoff/ | sign-off configurations, the specification's limits and the pending list |
| tests/ | pytest tests of the figure, wiring, merge, rule, model, parameter, power and transistor-netlist scripts, of the logic benches' counting and of the sequencer in d_cosim; planted faults in tests/faults/ |
| doc/ | datasheet with its curves, design review table, design failures, corner crossings and long model run (both generated) and the layout picture |
