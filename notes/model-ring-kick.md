# model: the ring fit counted the kick's own crossings

Failure: bench model stopped at tt with "ring band 15 VT 0.75: not settled (2.3729e+09 against
2.2497e+09 Hz)" (hand run, schematic). The fit's ring deck times rising crossings of P0 - N0
counted from t = 0; the start-up kick (0.5 mA for 30 ps into P0) makes P0 - N0 cross zero up
to three times in its first 0.2 ns (at 0.19 ps, 9.7 ps and 196 ps for band 15 at VT 0.75 V), so
"rise 4" fell in the first, still growing cycle and the two timing windows disagreed by 5%.

Fix: every crossing is counted from one fast period after the kick (`td` = 1 / (1.35 f_nom)
in model/fit.py's ring deck); the same point then gives 2.2491 GHz and the windows agree.
