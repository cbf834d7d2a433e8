# rtl: the PLL's logic

Synthesisable SystemVerilog, one module a file. Bench: `bench/rtl.py` (Verilator bench
`tests/rtl/tb_mash2.cpp`, lint, Yosys synthesis, a planted bug, the d_cosim demo).

| module | file | clock | job |
|---|---|---|---|
| mash2 | `mash2.sv` | DIV, rising edge | MASH 1-1, 20-bit fraction: P = N_int + c - 16 for the next divided period, c in -1..+2 |
| cosim_top | `cosim_top.sv` | - (passes DIV in) | d_cosim wrapper for ngspice: one input vector, one output vector |

## mash2

Ports: `div`, `rst_n`, `hold`, `freq[24:0]`, `spread_off[24:0]`, `p[3:0]`.

- N = freq - spread_off, 5.20 fixed point (5 integer bits, 20 fraction bits); the
  specification's range is N = 28.0 to 29.9, so the ratio N_int + c lies in 27..31 and P in
  11..15. P saturates at 0 and 15 for a word outside that range.
- Stage 1 accumulates the fraction F, stage 2 accumulates stage 1's new residue; with carries
  c1, c2: c = c1[k] + c2[k] - c2[k-1] = F/2^20 - (1 - z^-1)^2 e2/2^20.
- P is a register loaded at each rising DIV edge (the ratio of the period that edge starts).
- `rst_n`: active low, asynchronous assertion: modulator cleared, P = 0 (divide by 16). Its
  release must be synchronous to DIV (no synchroniser inside mash2).
- `hold`: the modulator's state frozen, P = 0 (divide by 16), for the band search.
- `spread_off`: the spread's triangle (0 to -d N), subtracted before the modulator. Tied to 0
  in cosim_top; its generator (tri_gen) is not written yet.
- 45 flops (acc1 20, acc2 20, carry2_d 1, p 4). The two 20-bit adders are in series but
  ripple side by side: about 22 full-adder delays in a DIV period of about 10 ns (DIV is
  near 100 MHz). Not yet timed on the kit's cells.

## cosim_top

`din[26:0] = {rst_n, clk, freq[24:0]}`, `dout[3:0] = p[3:0]`; hold = 0 and spread_off = 0
inside. ngspice's d_cosim takes the pins of a vector MSB first. Build command and deck lines:
`notes/rtl-status.md`.

## Clocks and crossings

Only DIV clocks the logic in this cut. There are no crossings between REF and DIV yet: freq,
hold and rst_n are taken as static or already synchronous to DIV. When regs/seq (REF) drive
them, each needs its crossing (the architecture's toggle handshake for configuration, a
synchronised reset release for rst_n), listed here when written.
