# div: cell 1 dropped its swallow in the chain (fixed)

Symptom: spice/divider.spice at tt, 3.0 GHz, 0.3 V differential peak-to-peak: every word with
P0 = 1 came out one input period short (asked 31/29/29, got 30/28/28; 16 right). Cell 1 alone,
with MI held at CMOS levels, divided by 2 and 3.

Cause (probe of cell 1's inner nodes, word 29 held, build/work/div/p2/probe.sp): cell 1's L3
(MO1 = not (MIN or OUTN) against VREF) never switched: MO1 stayed at -0.35 V differential or
below, so Q4 never rose. Two faults met in the same gate:
- Timing. Cell 2's MO (cell 1's MI) crossed ~330 ps (one input period) after the CK fall at
  which OUT1 rose: cell 1's L2 (~70 to 110 ps) plus cell 2's L3 clocked by OUT1, which carries
  cell 2's four 10u clock pairs (~100 fF a side with 1.4 kOhm: edges of ~140 ps). Vaucher's
  order (MI and OUT, sampled in the CK high phase while OUT is high) gives MI one input period;
  the window in which MIN and OUTN were both below VREF was ~40 ps.
- Level. The slow OUT1 swung only 0.73 to 1.12 V, against VREF at 0.80 V (a replica at half a
  tail): 50 to 70 mV of margin on the low side; MI's low level (0.53 to 0.6 V) was fine.

Fix (xschem/src/div23_cml.spice):
- Retimed logic: L3 takes MI and not OUT (MOP pulled by MIN or OUTP), L1 takes not OUT or Q4
  (the swallow holds OUT high one period more instead of low). MO now rises in the CK period
  after the OUT high period, so MI has two input periods to arrive. A latch-level model with
  delays (build/work/div/p2/vsim5.py) gives 0 errors over ~100 random words for both orders at
  moderate delays; the retimed order fails only when MI is late by about two input periods.
- VREF from a replica at a fifth of a latch tail's nominal (m=2 of the unit, in saturation):
  ~0.92 V at tt, the middle of OUT1's real swing.
With the retimed logic alone (VREF still 0.8 V), MO1 reached only +0.08 V and the period stayed
at 28 (probeR.sp). With both changes: 29 and 29 at 3.0 GHz (probeV2.sp, 24 ns) and 29 at 3.9 GHz
(probeV2h.sp), tt, 0.3 V pp sine. Vaucher's order with VREF raised also gave 29 at 3.0 GHz tt
(probeO2.sp), but with one input period of margin on MI; the retimed order was kept.
Runs: build/work/div/p2/probe*.sp (schematic, hand runs, tt unless named); the bench result is
in notes/div-status.md.
