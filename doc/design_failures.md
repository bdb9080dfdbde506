# nagcalsar design failures

Each note gives a failure met while building the macro, its cause and its fix.

## 1 Sequencer outputs garbled in d_cosim

With all 42 sequencer outputs in one vector, CAL and STROBE read 1 after
calibration and several other high bits were wrong. The shim that `ngspice
vlnggen` compiles reads and writes each bit with a 32-bit `1 << i`, so bits 31
and up are lost. The wrapper now has one input vector and two 21-bit output
vectors, and the Makefile stops the build if Verilator's header lists them in
another order.

## 2 Library name from vlnggen

vlnggen names its library after the first `.v` source, so the `.sv` sources
gave a hidden file named `.so`. The Makefile renames it, and a failed vlnggen
run stops make at that step.

## 3 Sampler bottom plate pulled below ground

The first sampler released the boost capacitor's bottom plate on the same edge
that connected the boost capacitor to the gate. The floating plate shared the
boost charge with its own parasitics and went below ground, which forward
biased its junctions and lowered the boosted gate. The bottom plate is now held
on ground until the slow SAMPLE_SLOW_B edge, after the gate has charged.

## 4 Sampler delay node below ground

The slow node that sets the release delay was kicked below ground by the gate
charge of the inverter that drives it. A short-channel NMOS with a weak
long-channel PMOS pull-up now drives it, and the 37 fF capacitor on the node
sets the delay.

## 5 Sampler protection device overstressed

Discharging the boosted gate directly put nearly the whole boosted voltage
across the discharge path. On a falling SAMPLE the bottom plate is now grounded
first, which brings the gate down to about VDD, and only then does the
discharge switch turn on behind the protection device, whose gate at VDD holds
its source below VDD.

## 6 Sampler switch too narrow at ss_cold

The first 10 um switch left too little margin in on-resistance and tracking
distortion at ss_cold. It was widened to 15 um (86 Ohm at ss_cold, from the
device's sizing comment), and the boost capacitor keeps the gate 0.96 VDD
above the input.

## 7 Bench figures from partial data

An early sampler bench summed the oxide stress over the device vectors it
found, so a missing vector gave a low figure instead of none, and the
distortion script could read the record of an earlier run. The stress tally
now prints no figure when a vector is missing, and the record is emptied
before each run.

## 8 Trim bank switches clamped below ground

The first trim bank switched the unit capacitors' bottom plates to ground
through NMOS switches. The floating plates of the units that were switched off
followed the latch output down and were clamped by the switches' junctions
below ground, which gave about -9 mV of systematic offset, 6 mV of history and
a nonlinear trim over ±300 mV. The switches are now PMOS to VDD, where the
floating plates sit near VDD and no junction conducts.

## 9 Trim 4.5 times too strong

The first coupling and fixed capacitors of the trim bank gave a step of about
3 mV, more than twice the step limit. The coupling capacitor was reduced to
about 500 fF and a 300 fF capacitor from the bank node to ground was added,
which brought the step to 0.6 to 0.75 mV and the range to about ±80 mV at tt.

## 10 Trim step ratio set by switch junctions

With one minimum switch per bit, the off junction of the large switches left
a residual capacitance that did not scale with the bit weight, so the steps at
the major carry differed from those at the ends. Each bit's switch is now
2^k unit switches in parallel (one device with 2^k fingers), so the residual
scales with the weight and the step ratio is about 1.25.

## 11 Comparator bench too slow

The first comparator bench ran 19 bisections with a fine time step, which took
longer than its share of the CI time at three corners with mismatch samples.
It was split into a lean comparator bench of seven bisections at a 0.5 ns time
step (the trip point did not move between 0.25 and 0.5 ns) and a separate trim
bench for the centring unit and the supply sensitivity.

## 12 Trim bench rows on the wrong supply

The trim bench first reported a centring shift of 3 V. Its row tables were
built with ngspice's vector(n), which holds 0 to n-1 rather than zeros, so
rows without an explicit setting ran at supplies of 2.2 V and more. Every
table is now zeroed before its rows are filled, and each row's trip point is
echoed to the log.

## 13 Time step stalled at ff_hot

One bisection transient of the comparator bench at ff_hot stopped with
"timestep too small" on the supply node as the latch fired, which voids the
run. The supply node had no capacitance of its own behind the 1 Ohm source. A
2 pF capacitor across the supply pins of each bench removes the stall, and
with its 2 ps time constant it changes no figure. The ff_hot figures with it
and with tighter tolerances instead agreed within 0.4 mV.

This is not cured. In the whole sign-off run of 2026-12-25, 3 of the 30
mismatch runs of the comparator bench (ss_cold samples 7 and 10, ff_hot
sample 3) still stopped at the supply node as a strobe fired, and the stretch
row offset_pretrim is not measured for them. With 20 pF those three ran, but
in a second run of all 30, ss_cold sample 5 stopped instead; a tighter charge
tolerance also ran the three. The step collapses to 6e-22 s even with 100
iterations a time point, so the Newton iteration itself fails there, and small
changes of the deck move the failure between samples. The bench keeps 2 pF
until the cause is found.

## 14 Trim changes with supply (open)

The comparator moves a 30 mV trim by 23.1 mV/V at tt, 12.4 at ss_cold and
40.5 at ff_hot (trim bench, schematic, 2026-12-24), against a limit of
12 mV/V. Its 4 um tail switch, 2 um PMOS cross pair and 500 fF coupling
capacitor over 300 fF fixed are unchanged; the row is on the pending list.
At tt and ff_hot the trim is worth less at vdd_max than at vdd_min, so the
change is in the latch's gain from output load to input, not in the input
pair's offset. Three attempts were run on 2026-12-25, each with the trim bench
at one corner at a time (`signoff sim signoff/nagcalsar.toml trim --corner C`):

1. A 0.5 um tail switch, a 0.3 um PMOS cross pair and an 800 fF coupling
   capacitor over 150 fF fixed gave 0.9 mV/V at tt, 6.6 at ss_cold and 10.2
   at ff_hot. With the 0.5 um tail, PMOS widths of 2, 1 and 0.6 um gave 7.5,
   4.5 and 2.75 mV/V at tt, and 1 and 0.6 um gave 15.1 and 12.5 at ff_hot.
   The comparator rows held at tt, ss_cold and ff_hot, with decision times
   of 9.6, 10.8 and 8.1 ns. It was not adopted: the whole macro's operating
   point failed at tt in the adc and ripple benches, which judge
   dc_codes_typical and supply_ripple. Looser operating-point tolerances made
   it converge for one tail width and fail for another, and a larger supply
   capacitor did not help. About one comparator run in ten also stopped on
   "timestep too small" at the supply node, as 3 of 30 do with the unchanged
   comparator (section 13). The input pair's ID/gm at the start of a decision
   fell to 58 mV at ss_cold (operating point), below the 75 mV of the plan.
2. Tail switches of 1 and 1.5 um, which keep ID/gm at 73 and 82 mV at
   ss_cold, gave 16.2 and 22.7 mV/V at ff_hot.
3. An input pair of 4 um by 0.8 um (ID/gm 82 mV at ss_cold) with the 0.5 um
   tail gave 11.2 mV/V at ff_hot and 2.9 at ss_cold, but its tt run stopped on
   the same time-step failure.

The next step is a tail whose current follows VDD by design rather than by
a switch's width, and the cause of the solver's failures with a weak tail.
