* mash2 through d_cosim: build/cosim/cosim_top.so in ngspice, N = 29.6, DIV = 100 MHz.
* Run from the repository root after building the library (notes/rtl-status.md):
*   ngspice -b bench/cosim/mash2_cosim.cir
* Prints the mean ratio 16 + P over 200 and over 1000 DIV cycles; both should be 29.6.

* DIV: 100 MHz, rising edges at 5 ns + k x 10 ns.
Vdiv div_a 0 PULSE(0 1.2 5n 10p 10p 4.99n 10n)
* rst_n: low until 20 ns, released between two DIV edges.
Vrst rst_a 0 PWL(0 0 20n 0 20.01n 1.2)
Adiv [div_a rst_a] [div rst_n] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* FREQ = 29.6 in 5.20: round(29.6 x 2^20) = 31037850 = 1 1101 0110 0110 0110 0110 1001 1010 (binary)
Ahi hi tie_hi
Alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)

* The RTL: inputs MSB first {rst_n, clk, freq[24:0]}, outputs p[3:0] MSB first.
* delay = 0.1 ns: P follows the DIV edge after a flop's clock-to-output time.
Amash [rst_n div
+ hi hi hi lo hi
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo hi lo]
+ [p3 p2 p1 p0] mash_rtl
.model mash_rtl d_cosim(simulation="build/cosim/cosim_top.so" delay=0.1n)

* P to volts (1 V a bit) and the ratio 16 + P as a voltage.
Ap [p3 p2 p1 p0] [p3_a p2_a p1_a p0_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=1p t_fall=1p)
Bratio ratio 0 V = 16 + 8*V(p3_a) + 4*V(p2_a) + 2*V(p1_a) + V(p0_a)

.control
set num_threads=1
option noinit
tran 0.1n 10.2u 0 0.1n
* whole cycles from just after the 11th DIV edge (105 ns): 200 and 1000 cycles
meas tran ratio_200 avg v(ratio) from=105.5n to=2105.5n
meas tran ratio_1000 avg v(ratio) from=105.5n to=10105.5n
meas tran ratio_min min v(ratio) from=105.5n to=10105.5n
meas tran ratio_max max v(ratio) from=105.5n to=10105.5n
meas tran ratio_reset avg v(ratio) from=1n to=4n
echo "ratio_200 = $&ratio_200"
echo "ratio_1000 = $&ratio_1000"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "ratio_reset = $&ratio_reset"
.endc
.end
