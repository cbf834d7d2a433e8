# model: the logic in d_cosim held its sequencer in OFF

Failure: the first cold start with the whole logic (rtl/logic_cosim.sv as it was then, one
48-bit input vector) ran 20 us with the sequencer in OFF: rst_n, REF and the APB write reached
the d_cosim instance (checked through dac bridges on the deck's digital nets), but EN never
rose. vlnggen's shim garbles an input vector wider than 31 bits (the logic's own note,
notes/rtl-cosim-width.md); the wrapper now splits the inputs into two 24-bit vectors.

Fix: none needed in the model (the deck's 48 pins are the same, din47 first); the library is
rebuilt from the current rtl/ in each run. With the split wrapper the same deck runs OFF, BIAS,
RC_CAL, SEARCH, CLOSE, RECENTRE, WAIT_LOCK and LOCKED (about 9 us at tt).
