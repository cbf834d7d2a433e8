# div: cell 1 does not divide cleanly at 4.5 GHz, ff_cold, 0.3 V pp (open)

Symptom: spice/divider.spice, ff_cold (ff, 1.26 V, -40 C, bcs), 4.5 GHz sine at 0.9 V, 0.3 V
differential peak-to-peak, word 29 held: periods of 30 (retimed cell) and 26, 31 (Vaucher's
order with the same VREF); cell 1's OUT periods wander (2.7 and 4.4 input periods among the 2s
and 3s), so cell 1 itself misses clock edges, whichever order the modulus logic uses.
Runs: build/work/div/p2/probeV2f.sp, probeO2f.sp (schematic, hand runs, 16 ns each: one or
two DIV periods; not a bench figure). At tt, 3.9 GHz the same cell gives 29 (probeV2h.sp).

Likely cause: each latch node carries 8u and 16u devices and 1.4 kOhm (tau ~60 to 140 ps; OUT1
also drives cell 2's four 10u clock pairs, ~100 fF a side), against a half period of 111 ps, and
a 0.3 V pp clock steers the 10u clock pairs only partly.
Attempt 1 (probeA.sp, probeB.sp, tt, 3 GHz): data and hold pairs 4u, reference 8u, clock pairs
6u or 4u, loads and VREF as before: the cell stopped dividing (OUT swing 0.15 V): the narrower
hold pairs lose gm R and the OR inputs' levels move against VREF. Not pursued in this time box.
Next: a lighter cell 2 (it runs at half the rate with a 0.6 V clock; today it is the same
subcircuit as cell 1), smaller load R at a larger tail within the 7 mW, and a check of the
followers' swing at ff_cold (a larger clock swing helps the clock pairs).
