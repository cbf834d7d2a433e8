# ring: varactor segment C biased the wrong way (Kv ratio 2.3)

Run: bench/osc.py's decks by hand at tt (build/work/ring/q), band 0 and band 14 at VT 0.35,
0.475, 0.6, 0.725, 0.85 V, schematic sources.

- Start: segment C's gate bias VGC ~0.83 V (string XRS3 l=27.5u). Band 0 Kv over the four
  quarters of the window 607, 676, 779, 793 MHz/V: ratio 1.31, the low quarter weakest.
- Attempt: VGC raised to ~0.86 V (XRS3 l=34u) to "move segment C up into the window".
  Band 0 Kv became 410, 754, 851, 954 MHz/V: ratio 2.3.
- Cause: a varactor with its source and drain on VT inverts when the gate is above VT by
  about Vth, so a higher gate bias moves its C-V step to a *higher* VT; at VT 0.35 to 0.5 V
  segment C was then already fully inverted and flat.
- Fix: VGC lowered to ~0.78 V (XRS3 l=24u; VGB follows to ~1.06 V). Band 0 Kv 659, 623,
  735, 713 MHz/V (ratio 1.18); band 14 272, 242, 294, 274 MHz/V (ratio 1.21).
