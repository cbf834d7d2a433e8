# divider: status (helpers div and div2, first cut)

All figures are from the schematic (xschem/src leaf sources, not yet netlisted by xschem: the
lead's `make netlist` still holds the previous div23_cml), hand runs at tt, build/work/div.

- Fixed: words with P0 = 1 came out one input period short (notes/div-cml-p0.md): cell 1's
  modulus gate missed cell 2's MO by timing and by VREF level. div23_cml now takes MI and
  not OUT (two input periods for MI) and VREF sits at ~0.92 V.
- bench/div.py, drive (a) (3.0 GHz sine, 0.9 V common mode, 0.3 V differential peak-to-peak),
  register delays 0.2, 1.0, 2.0, 3.0 ns, 15 checked periods each, every ratio 27..31 and 16
  after a word with P0 = 0 and one with P0 = 1: errors 0 of 60 periods, f_in 3.000 GHz,
  divider power 5.43 to 5.46 mW (VDD current over the checked periods). Run: SIGNOFF_NETLIST
  = build/work/div/net/cells_src.spice (the leaf sources joined with the ring's xschem
  netlists), SIGNOFF_CORNER=tt python3 bench/div.py, ~3 min a deck, two at once.
- Drive (b) (the ring, code 0000, VT 0.85 V, tt): 3.92 GHz, 0.31 V differential
  peak-to-peak at CKP/CKN (the cell's minimum today is 0.3 V: no margin). Words 27 and 31
  (P1 = P0 = 1) count one input period long: 12 errors of 21 periods (0.2 ns), 5 of 27
  (1.0 ns); the 2.0 and 3.0 ns decks did not finish (time box). Open: notes/div-cml-p1p0.md.
  A drive (b) deck takes ~13 min (the ring's HBTs, 4.4 ps steps over ~170 ns): a corner of
  the bench takes ~33 min with two at once, far over the ~3 min asked.
- Clock input CKP/CKN: common mode 0.9 V (the CML latches need ~0.9 V: lower starves the tail
  mirrors, notes/div-cml-stack.md). The cell divides with 0.3 V pp at 3.0 and 3.9 GHz, tt
  (probe decks, build/work/div/p2). At ff_cold, 4.5 GHz, 0.3 V pp it does not divide cleanly
  (notes/div-cml-fast.md, open).
- Cell 2's clock is cell 1's output, DC-coupled (~0.65 to 1.15 V at 3 GHz: slow, it carries
  cell 2's clock pairs).
- IT_CML: unit sg13_lv_nmos w=2u l=0.5u at 100 uA (gate ~0.68 V at tt); each latch tail m=6,
  ~0.45 mA (tail node ~0.2 V, triode); VREF replica m=2 (0.2 mA).
- DIV = cell 4's MO (CMOS); p_latch loads on its rising edge; the word loaded at DIV edge k
  sets the period k to k + 1 (notes/div-load-edge.md).
- Not run: ss_hot, ff_cold, ss_cold, ff_hot benches; the xschem netlist of the new div23_cml.
- Bench div is now one deck a drive with the register delay swept inside it; its CPU time
  and the tt and ss_cold runs: notes/div-one-deck.md.
