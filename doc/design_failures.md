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
