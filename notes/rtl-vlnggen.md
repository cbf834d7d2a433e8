# rtl: building the d_cosim library with vlnggen

Three faults met building `cosim_top.so` with ngspice's `vlnggen` (ngspice 45, Verilator
5.046); the command in `notes/rtl-status.md` carries the fixes.

1. Verilator stopped with TIMESCALEMOD: cosim_top had a `timescale` line and mash2 had none,
   and `-Wall` makes the warning fatal. Fix: the same `timescale 1ns / 1ps` line in both
   files (not a waiver).
2. The library came out as `.so` in `build/cosim/`. Cause: vlnggen names its output after the
   first argument ending in `.v`, and the sources end in `.sv`. Fix: rename it to
   `cosim_top.so` after the build.
3. A failed Verilator run still gave ngspice exit code 0. Fix: the rename is the check
   (no `.so`, so `mv` fails); bench/rtl.py checks that the library exists.

Run that showed them: `ngspice -- vlnggen -Wall ../../rtl/mash2.sv ../../rtl/cosim_top.sv
--top-module cosim_top` in build/cosim/.
