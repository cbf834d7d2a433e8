# sculptspread

sculptspread is a spread-spectrum clock generator IP for the transmit PHY of a 3 Gb/s serial
link on IHP SG13G2: a fractional-N charge-pump PLL that multiplies a 100 MHz reference to a
carrier of 2.815 to 2.990 GHz (nominally 2.960 GHz) and, when spreading, moves it down by 0.5%
in a triangle near 31.5 kHz. The loop is a precharged CMOS phase-frequency detector (DOWN
resets UP, 3-bit reset delay), a cascode charge pump with a bleed, a passive third-order filter
with RC calibration, a four-stage npn13G2 ring with 16 switched-capacitor bands and a fine
tuning port, a divider of four 2/3 cells (two MOS CML, two TSPC) with a ratio latch, a
beta-multiplier bias and an HBT CML output buffer; a MASH-2 modulator and the control logic
are synthesisable SystemVerilog. The specification is `../shared/specification.md` (locked
rows: `signoff/sculptspread.limits.toml`), the plan `../shared/architecture.md`.

This is the first end-to-end cut (issue 2): every analog block is a first-cut transistor
circuit, the modulator is written and co-simulated, and the whole loop is run on transistors
at the typical corner. The control logic, the behavioural model, the layout and the flow come
with later issues; the pending list says what is not met or not built.

## Block diagram

```
 REFCLK 100 MHz ─►┌─────┐ UP/UPB ┌────────┐ VT ┌──────────┐ VTR ┌─────────────────────┐
                  │ pfd │───────►│ cp_sw  ├───►│ lpf      ├────►│ ring: 4 x vco_cell  │─► outbuf ─► CKOUT_P/N
           DIV ──►│     │ DN/DNB │ cp_core│    │ R1,R3,Rrep│    │ bands B[3:0]        │   (HBT CML, VCC)
                  └─────┘        └────────┘    └──────────┘     └──────────┬──────────┘
                   DLY[2:0]       TRIM, PRESET  RCODE[3:0]                 │ ef (AC-coupled, VCM)
                                                                           ▼
 ┌──────────────────────────┐  P_IN[3:0] ┌────────────────────────────────────────────────┐
 │ mash2 (RTL; in the loop  ├───────────►│ p_latch ► 2/3 cml ► 2/3 cml ► cml2cmos          │
 │ bench through d_cosim)   │◄───────────┤ ► 2/3 tspc ► 2/3 tspc   (16 + P: 27..31, /16)  │
 └──────────────────────────┘    DIV     └────────────────────────────────────────────────┘
   bias (beta multiplier): IT_RING, IT_CML, IT_BUF tail bias, VMID = VDD/2, VCM
```

| block | file | kind |
|---|---|---|
| pfd, cp_sw, cp_core, lpf, bias, vco_cell, ef, outbuf, div23_cml, cml2cmos, div23_tspc, p_latch | `xschem/src/CELL.spice` (source) drawn as `xschem/CELL.sch` and `.sym` | leaf cells |
| cp (pfd, pump, filter), ring (4 vco_cell, 4 ef), divider, the whole IP | `spice/cp.spice`, `spice/ring.spice`, `spice/divider.spice`, `spice/sculptspread.spice` | hand-written SPICE levels |
| mash2, cosim_top | `rtl/*.sv` | synthesisable SystemVerilog |
| benches | `bench/*.py` (plain ngspice decks inside) | command benches of `signoff` |

Each leaf's source is an annotated SPICE subcircuit, `xschem/src/CELL.spice`, with the reason
for each device's size beside it. `tools/xsch.py` draws it as an xschem schematic and symbol
(`xschem/CELL.sch`, `.sym`: generated, and they say so), every pin joined to its net by a
label; `make netlist` netlists those schematics with xschem into `build/netlist/CELL.spice`,
which is what the benches and `signoff` simulate.

## Results

RESULTS_TABLE

## Review table

REVIEW_TABLE

## Using it

Two commands, on a fresh machine of the project's kind (the chip tools image: ngspice 45,
xschem, Verilator, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

    bash tools/setup.sh && make run     # the main job: netlists, the modulator's library, signoff run
    bash .ci/run                        # the tests: set-up, `make test`, then the pending list

`make test` passes when `signoff` ends in SIGNOFF PASS or SIGNOFF OPEN (every failure is on
the pending list) and fails otherwise.

### signoff

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). It runs
every bench of `signoff/sculptspread.toml` at every corner of the locked limits file, judges
each row and prints a verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means every failure is on `signoff/pending`, the one list of figures not yet met and of the
parts of the specification not built yet. While designing, one bench at one corner:
`signoff sim signoff/sculptspread.toml BENCH --corner tt`.

## Notes

`notes/` holds each design failure met, with its cause and fix, and each helper block's
status; `doc/design_review.rst` the cases of the second design review (issue 4).
