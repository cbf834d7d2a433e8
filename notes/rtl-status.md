# rtl: status

Block: `rtl/mash2.sv` (MASH 1-1, 20-bit fraction, clock DIV), `rtl/cosim_top.sv` (the
d_cosim wrapper). State: first cut done; bench passing (run below).

## Building the d_cosim library (build/cosim/cosim_top.so)

Run from the repository root:

    rm -rf build/cosim && mkdir -p build/cosim && cd build/cosim && \
      ngspice -- vlnggen -Wall ../../rtl/mash2.sv ../../rtl/cosim_top.sv \
        --top-module cosim_top > vlnggen.log 2>&1 && mv .so cosim_top.so

- vlnggen names its output after the first argument ending in `.v`; the sources end in `.sv`,
  so it writes `.so` (and `_obj_dir/`), and the `mv` names it. The `mv` is also the check:
  ngspice exits 0 even when Verilator fails, so a failed build leaves no `.so` and `mv` fails.
- Start from an empty folder: vlnggen refuses to run where an `inputs.h` is left over.
- `-Wall` makes any Verilator warning fatal. The C++ is compiled with `-fpic -Os` (vlnggen's
  and Verilator's defaults), no `-march`. About 20 s.
- `bench/rtl.py` builds the same library with the same arguments in its own folder
  (build/work/rtl/tt/cosim/build/cosim/) and runs the demo deck on it.

## Deck lines for the loop bench

Pin order: d_cosim's first pin of a vector is the Verilog vector's MSB.
`din[26:0] = {rst_n, clk, freq[24:0]}`, `dout[3:0] = p[3:0]`; clk is DIV (rising edge), the
divider's next ratio is 16 + P. hold and the spread offset are tied to 0 inside cosim_top in
this cut.

    * DIV and rst_n from analog nets into the digital domain (every delay set)
    Adiv [div_a rst_a] [div rst_n] bridge_in
    .model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
    * constant FREQ bits
    Ahi hi tie_hi
    Alo lo tie_lo
    .model tie_hi d_pullup(load=1f)
    .model tie_lo d_pulldown(load=1f)
    * the RTL; FREQ = 29.6 = 31037850 / 2^20 = 1 1101 0110 0110 0110 0110 1001 1010 (binary)
    Amash [rst_n div
    + hi hi hi lo hi
    + hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo hi lo]
    + [p3 p2 p1 p0] mash_rtl
    .model mash_rtl d_cosim(simulation="build/cosim/cosim_top.so" delay=0.1n)

- `simulation=` is a path from ngspice's working folder (the demo runs from the repository
  root; signoff runs in its own folder: use an absolute path from $ROOT there).
- `delay=0.1n`: P follows the DIV edge after a flop's clock-to-output time (d_cosim's default
  is 1 ns: set it).
- One d_cosim instance per library: vlnggen's shim keeps its output state in a static array,
  so two instances of the same `.so` in one simulation would share it.
- FREQ bits for another N: word = round(N x 2^20), 25 bits, MSB first after `rst_n div`.
- For P as an analog ratio: `Ap [p3 p2 p1 p0] [p3_a p2_a p1_a p0_a] bridge_out`,
  `.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p
  t_fall=1p)`, `Bratio ratio 0 V = 16 + 8*V(p3_a) + 4*V(p2_a) + 2*V(p1_a) + V(p0_a)`.

## Runs

- `python3 bench/rtl.py` (hand run, work folder build/work/rtl/tt): `checks = 50`,
  `failures = 0`, about 37 s wall (three Verilator builds of ~10 to 20 s each, serial).
- `ngspice -b bench/cosim/mash2_cosim.cir` from the root after the build above:
  ratio_200 = 29.6, ratio_1000 = 29.6 (29.600000), ratio 29..30, 16 during reset; 1.6 s.
- `verilator --lint-only -Wall` on both files: clean, nothing waived.
- `yosys -p 'read_slang rtl/mash2.sv; synth -top mash2; check -assert; stat'`: 45 flops
  (acc1 20, acc2 20, carry2_d 1, p 4), no latches, 404 generic cells.

Not run: timing of the adders on the kit's cells (flow), any REF/DIV crossing (none in this
cut), the spread's triangle generator (tri_gen: not written; mash2 has its input).
