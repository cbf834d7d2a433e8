# ring: followers' coupling caps divided the divider's clock; dummies loaded unlike the live one
(design review T2, V2)

Cause: the followers' 98 fF series caps drove ~60 fF a side of cell 1's clock gates (0.46 V
peak-to-peak differential into the 5 fF stand-in, 0.31 V into the real divider), and the
three dummy followers carried 5 fF, so the ring's four stages were loaded unequally.

Fix:
- Cell 1 is now two div23_cml in parallel (spice/divider.spice), ~120 fF of clock gates a
  side. xschem/src/ef.spice: series cap_cmim 20u x 20u (~600 fF, ~5 x that load), so the
  gates get ~0.82 of the emitter's swing; follower tail 10 units (1.0 mA), twice the load's
  peak current at 4.7 GHz (~110 fF x 2 pi 4.7 GHz x 0.16 V ~ 0.5 mA); bias resistor to VCM
  rppd ~5 kOhm (high-pass ~50 MHz, settles in ~10 ns; the first cut's 40 kOhm with 98 fF took
  ~20 ns after the ring's start).
- spice/ring.spice: each dummy follower's outputs carry 130 fF (cell 1's 120 fF and the
  10 fF of route the live follower's CKP/CKN carry), so the four stages see one load.
- bench osc loads CKP/CKN with the same 120 fF; bench div drives the real divider.

Cost: the four followers draw 8 mA from VCC (12 mW; the plan's budget line was 6 mW for
followers with a lighter load).

Figures: bench osc prints ck_min_v and ck_max_v (CKP - CKN peak-to-peak over its points) and
bench div ck_pp_v (at cell 1's clock gates, the least over the judged periods), each at the
corners they ran (README results, or the notes' runs).
