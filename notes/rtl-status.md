# rtl: status

Blocks: the whole logic (`rtl/sculpt_logic.sv` and its modules: regs, seq, rc_cal,
band_search, div_meter, cp_trim, lock_det, ssc_calc, tri_gen, mash2, cdc_cfg, sync2,
rst_sync, trim_pkg), the d_cosim wrappers `rtl/logic_cosim.sv` (the whole logic) and
`rtl/cosim_top.sv` (mash2 alone). State: first cut of the whole logic done; bench rtl passing
(run below); the flow not built.

## Building logic_cosim (the whole logic in d_cosim)

Run from the repository root:

    rm -rf build/cosim_logic && mkdir -p build/cosim_logic && cd build/cosim_logic && \
      ngspice -- vlnggen -Wall $(for m in trim_pkg sync2 rst_sync cdc_cfg div_meter regs \
        seq rc_cal band_search cp_trim lock_det ssc_calc tri_gen mash2 sculpt_logic \
        logic_cosim; do echo ../../rtl/$m.sv; done) --top-module logic_cosim \
        > vlnggen.log 2>&1 && mv .so logic_cosim.so

About 18 CPU seconds. Pin order and registers: `rtl/README.md`. The inputs are two 24-bit
vectors (`notes/rtl-cosim-width.md`); a deck lists 48 input pins, din47 first.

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

- `SIGNOFF_DIR=build/work/logic/run1 python3 bench/rtl.py` (hand run, this cut): `checks =
  162`, `failures = 0`, `cpu_s = 115` (107 to 115 over five hand runs; about 110 s wall). Verilator builds share Verilator's
  runtime objects (compiled once a run).
- The same bench on a copy of the project with `tests/faults/seq_loss_at_once.patch`
  applied (hand run, work folder build/work/logic/frun): `failures = 6` of 162 (drift search after
  0.10 us, both phase steps searched, the 1.5 us loss searched, held and intermittent losses
  searched at once).
- `python3 -m unittest tests/test_rtl.py`: 8 tests of bench rtl's parsers and 6 of
  rtl/trim_table.py, passing.
- After rc_cal's nominal and half-cycle timing and the TRIM table's new codes
  (notes/rtl-rccal-nominal.md, notes/model-trim-by-band.md): `SIGNOFF_DIR=$PWD/build/work/
  logic2/rtl_final python3 bench/rtl.py`: `checks = 164`, `failures = 0`, `cpu_s = 109`;
  the Verilator logic bench alone on a copy of rtl/ with seq_loss_at_once.patch: 6 failures.
- Yosys, hierarchical hand run (`read_slang --keep-hierarchy`, `synth -top sculpt_logic`):
  no latches in any module; mash2 45 flops.

Not run: timing of any path on the kit's cells (the flow); the logic with a drawn vtmon or
pmon (bench rtl's model uses the plan's thresholds; its rccal follows the drawn cell's tt trip,
275.68 ns x R C).
