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
common mode. A SystemVerilog sequencer finds the trim code by successive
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

RESULTS_TABLE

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

`make test` runs pytest and then `signoff run` on each configuration in
signoff/. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the pending list,
signoff/pending, which CI prints. A run that ends in SIGNOFF FAIL fails CI.

## 4 Benches

Each bench is a plain ngspice deck in benches/. The table lists the CPU time
of one run on one thread at tt, as measured in the runs named in section 2.

BENCH_TABLE

## 5 Files

The files of the macro are listed in the table below.

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block: sampler, cdac, comparator, input_short, sar_core |
| rtl/sar_sequencer.sv | sequencer logic |
| benches/ | ngspice decks, the d_cosim wrapper of the sequencer, the figure scripts |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| tests/ | pytest tests of the figure scripts and of the sequencer in d_cosim |
| doc/ | design review table and design failures |
