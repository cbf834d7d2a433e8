# div: words with P1 = P0 = 1 one input period long from the ring at 3.92 GHz (open)

Symptom: bench/div.py at tt, drive (b) (spice/ring.spice, code 0000, VT 0.85 V: 3.92 GHz,
0.31 V differential peak-to-peak at CKP/CKN), retimed div23_cml: every 27 (P = 1011) and 31
(P = 1111) counts 28 and 32; 16, 28, 29 (P1 = 0 or P0 = 0) and 30 are right. Delay 0.2 ns: 12
errors of 21 periods; 1.0 ns: 5 of 27. Drive (a) (3.0 GHz sine, 0.3 V pp) has 0 errors of 60.
Runs: build/work/div/tt/div_b_200ps.sp, div_b_1000ps.sp (schematic, ~13 min each); the 2.0
and 3.0 ns decks were stopped at the end of the time box.
Likely cause (not yet probed): one extra swallow in cell 1 when cell 2 swallows in the same
DIV period: at 3.92 GHz cell 2's MO reaches cell 1 ~1.3 to 1.6 input periods after the OUT1
edge, near the two-period limit of the retimed order, and cell 2's swallow moves its MO by one
OUT1 period; cell 1 may then see MI high over two of its OUT-low captures.
Next: probe MO2, OUT1, MO1 of cell 1 with word 27 held at 3.92 GHz (p2/probe deck with the
ring or a 3.9 GHz sine); check whether a 3.9 GHz sine shows it too (then not the ring).
