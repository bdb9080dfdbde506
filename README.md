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
(135.6 by 109.0 um) and signed off on its extracted netlist. A SystemVerilog sequencer finds the trim code by successive
approximation on majority votes of five strobes, holds it, and then converts
continuously.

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

The figures below come from simulations of the schematic, with no layout
parasitics beyond the estimated wire loads. All come from one whole sign-off
run as CI makes it (`.ci/run`, which runs `signoff run` on
signoff/nagcalsar.toml) on a clean clone on 2026-12-25, at the nominal device
models unless a range over mismatch samples is given. The rows are those of
the specification and of the project's own configuration,
signoff/nagcalsar.toml.

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sampler_on_resistance | sampler.ron_max_ohm | at most 500 Ohm | 64.2 | 85.1 | 62.8 |
| sampler_drain_source | sampler.vds_max_v | at most 1.65 V | 1.352 | 1.402 | 1.482 |
| sampler_oxide | sampler.oxide_max_v | at most 1.65 V | 1.492 | 1.497 | 1.510 |
| sampler_distortion | sampler.thd_db | at most -72 dB | -85.9 | -80.7 | -89.8 |
| offset_pretrim | comparator.offset_mv | reported | 0.296; -5.27 to 8.36 (10 samples) | 0.216; -5.35 to 7.74 (8 of 10 samples) | 0.388; -5.69 to 9.40 (9 of 10 samples) |
| trim_range_positive | comparator.trim_pos_mv | at least 45 mV | 79.35 | 57.9 | 104.1 |
| trim_range_negative | comparator.trim_neg_mv | at most -45 mV | -79.98 | -58.4 | -104.8 |
| trim_step | comparator.step_max_mv | at most 1.4 mV | 0.753 | 0.571 | 1.005 |
| trim_step_ratio | comparator.step_ratio | at most 1.5 | 1.254 | 1.309 | 1.285 |
| decision_time | comparator.decision_ns | at most 12 ns | 3.65 | 5.88 | 2.73 |
| decision_hold | comparator.hold_errors | at most 0 | 0 | 0 | 0 |
| trim_supply | trim.trim_supply_mv_per_v | at most 12 mV/V | 23.1 (missed) | 12.4 (missed) | 40.5 (missed) |
| offset_residual | calibration.residual_mv | within ±1.76 mV | -0.082 to 0.297 (10 samples) | -0.082 to -0.072 (10 samples) | -0.445 to 0.300 (10 samples) |
| calibration_cycles | calibration.cycles | at most 64 | 61 | 61 | 61 |
| dc_codes_typical, dc_codes | adc.code_error_lsb | at most 2 LSB | 1.389 | 0.5 | 1.389 |
| power | adc.power_uw | at most 200 uW at tt | 19.1 | 18.3 (not judged) | 23.1 (not judged) |
| supply_ripple | ripple.code_shift_lsb | at most 1 LSB | 0 | 0 | 0 |
| ripple_oxide | ripple.oxide_max_v | at most 1.65 V | 1.155 | 1.081 | 1.221 |

At tt the five DC inputs of -0.8, -0.4, 0, +0.4 and +0.8 V convert to codes
56, 284, 512, 740 and 968; at ss_cold to 56, 284, 511, 739 and 967. The
comparator bench ran ten mismatch samples at each corner. Three of the thirty
(ss_cold samples 7 and 10, ff_hot sample 3) stopped on ngspice's "timestep too
small" at the supply node while the latch fired, so the stretch row
offset_pretrim, which has no limit, is reported over the other 27; signoff
notes it as not measured. The trim's change with supply misses its limit at
every corner and stands on the pending list, together with the rows whose
benches are not built yet.

## 3 Getting started

The macro needs ngspice 45 with d_cosim, Verilator, Python 3 with NumPy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. The first command sets up the machine and converts the five DC
inputs on the whole circuit at the typical corner, printing each code. The
second runs the tests exactly as CI does.

```
make setup adc
.ci/run
```

`make test` runs pytest and then `signoff run` on both configurations in
signoff/ side by side: signoff/nagcalsar.toml, which holds every row of the
specification on the whole macro, and signoff/comparator.toml, which signs off
the drawn comparator. `make crossings` runs each block's shortest bench at
the corner crossings outside CI and writes doc/crossings.md. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the pending list,
signoff/pending, which CI prints. A run that ends in SIGNOFF FAIL fails CI.

## 4 Benches

Each bench is a plain ngspice deck in benches/. The table lists the CPU time
of one run on one thread at tt, as measured in `signoff sim` runs of one
bench at one corner on 2026-12-24 and 2026-12-25.

| Bench | Deck | Figures | Run time at tt |
|---|---|---|---|
| sampler | benches/sampler.sp | oxide and drain-source stress, on-resistance, distortion | 42 s |
| comparator | benches/comparator.sp | offset, trim range and steps, history, decision time, hold | 1 min 45 s |
| trim | benches/trim.sp | trip point of a ±30 mV trim at vdd_min and vdd_max | 1 min 50 s |
| calibration | benches/calibration.sp | residual offset, cycles and trim code after a one-cycle reset | 4 min 30 s |
| adc | benches/adc.sp | codes of five DC inputs, power | 6 min |
| ripple | benches/ripple.sp | code shift and oxide stress under supply ripple | 8 min 36 s |

Three faults are planted by the sign-off run, each a patch in tests/faults/
applied to a copy of the project. They are listed in the following table.

| Fault | Patch | Caught by |
|---|---|---|
| gate-drive PMOS of the sampler with its well on VDD | sampler_drive_well.patch | sampler bench, row sampler_distortion at ss_cold |
| one bit-6 row of trim bank A given to bank B in the layout script | row_bank_swapped.patch | LVS of the drawn comparator |
| shorting network enabled by the sampling clock's buffer instead of CAL's | short_enable_net.patch | not caught, a listed miss (Design failures, section 20) |

The comparator and trim benches run the comparator alone with its trim
banks, the shorting network and the interface cells. The calibration, adc and
ripple benches run the sequencer in d_cosim through a wrapper with one input
vector and two 21-bit output vectors.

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
| rtl/sar_sequencer.sv | sequencer logic |
| layout/ | the comparator's layout script, its PCell run and picture, the merge of the extraction and the rule script |
| benches/ | ngspice decks, the d_cosim wrapper of the sequencer, the figure scripts, the crossings configuration and script |
| signoff/ | sign-off configurations, the specification's limits and the pending list |
| tests/ | pytest tests of the figure, wiring, merge and rule scripts and of the sequencer in d_cosim; planted faults in tests/faults/ |
| doc/ | design review table, design failures, corner crossings (generated) and the layout picture |
