# rtl: a d_cosim input vector wider than 31 bits is garbled

Failure: the first `logic_cosim` had one 48-bit input vector `din[47:0]`. Built with vlnggen
and run in ngspice (the deck now in `tests/rtl/logic_cosim.cir`), every output stayed 0: even
RCODE's reset value 1000 and DLY's 011 never appeared, and the sequencer never left OFF.

Cause: vlnggen's shim (`verilator_shim.cpp` in ngspice 45's scripts) sets an input bit with
`topp->name |= (1 << (msb - index))` and reads an output bit with `topp->name & (1 << i)`,
where `1` is an `int`: for a bit index of 32 or more the shift is undefined (in practice it
wraps), so the upper bits of a 48-bit port land on the wrong bits and rst_n (bit 47) and REF
(bit 46) never reached their flops.

Fix: `logic_cosim` takes its inputs as two 24-bit vectors, `din_a` (din[47:24]) and `din_b`
(din[23:0]), joined inside; the output vector is 31 bits (`dout[30:0]`). vlnggen lists the
two vectors in that order (its `inputs.h`), so a deck's 48 input pins are in the same order
as before (din47 first). Bench rtl checks that order in the build's `inputs.h` and
`outputs.h` and runs `tests/rtl/logic_cosim.cir` (reset values, BIAS, RC_CAL and FAULT
through the wrapper's pins). Run that showed it: hand build of logic_cosim with vlnggen in
build/work/logic/cosim and `ngspice -b logic_cosim.cir` there, all measures 0; after the fix,
state 0 / 1 / 2 / 8 at 90 ns / 400 ns / 1 us / 7 us as expected.
