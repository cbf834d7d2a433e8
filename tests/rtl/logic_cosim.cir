* logic_cosim (rtl/logic_cosim.sv) through d_cosim: the pin order of the wrapper in ngspice.
* Run by bench/rtl.py from a folder holding build/cosim/logic_cosim.so (built with vlnggen as
* rtl/README.md says). REF 100 MHz; DIV held low (the ring "stopped"); rccal never trips;
* reset until 100 ns; an APB write of CTRL = 0x7 (EN, AUTO, SSC_EN) taken on the REF edge
* at 225 ns. Expected, from rtl/seq.sv and rtl/rc_cal.sv: reset values at 90 ns (state 0,
* RCODE 1000, DLY 011, band 1000, TRIM 1000), BIAS with EN and PRESET at 400 ns, RC_CAL with
* rccal EN and START at 1000 ns, and FAULT with ERR at 7 us (the replica's time-out, then a
* search whose counts all time out).

* REF: rising edges at 5 ns + k x 10 ns
Vref ref_a 0 PULSE(0 1.2 5n 10p 10p 4.99n 10n)
Vrst rst_a 0 PWL(0 0 100n 0 100.01n 1.2)
* APB: PSEL and PWRITE from 212 ns, PENABLE from 222 ns, all low at 232 ns
Vsel sel_a 0 PWL(0 0 212n 0 212.01n 1.2 232n 1.2 232.01n 0)
Vwr wr_a 0 PWL(0 0 212n 0 212.01n 1.2 232n 1.2 232.01n 0)
Ven ena_a 0 PWL(0 0 222n 0 222.01n 1.2 232n 1.2 232.01n 0)
Ain [ref_a rst_a sel_a wr_a ena_a] [refc rst_n psel pwrite penable] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ahi hi tie_hi
Alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)

* inputs, MSB first: rst_n ref div psel penable pwrite paddr[5:2] pwdata[31:0]
* rc_trip vt_hi vt_lo vt_chi vt_clo late; PWDATA = 0x00000007
Alogic [rst_n refc lo psel penable pwrite lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi
+ lo lo lo lo lo lo]
+ [p3 p2 p1 p0 b3 b2 b1 b0 t3 t2 t1 t0 r3 r2 r1 r0 d2 d1 d0
+ preset en rc_en rc_start lock drift err pslverr s3 s2 s1 s0] logic_rtl
.model logic_rtl d_cosim(simulation="build/cosim/logic_cosim.so" delay=0.1n)

Aout [p3 p2 p1 p0 b3 b2 b1 b0 t3 t2 t1 t0 r3 r2 r1 r0 d2 d1 d0
+ preset en rc_en rc_start lock drift err pslverr s3 s2 s1 s0]
+ [p3a p2a p1a p0a b3a b2a b1a b0a t3a t2a t1a t0a r3a r2a r1a r0a d2a d1a d0a
+ preseta ena rc_ena rc_starta locka drifta erra pslverra s3a s2a s1a s0a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=1p t_fall=1p)
Bstate state 0 V = 8*V(s3a) + 4*V(s2a) + 2*V(s1a) + V(s0a)
Bband band 0 V = 8*V(b3a) + 4*V(b2a) + 2*V(b1a) + V(b0a)
Btrim trim 0 V = 8*V(t3a) + 4*V(t2a) + 2*V(t1a) + V(t0a)
Brcode rcode 0 V = 8*V(r3a) + 4*V(r2a) + 2*V(r1a) + V(r0a)
Bdly dly 0 V = 4*V(d2a) + 2*V(d1a) + V(d0a)
Bp p 0 V = 8*V(p3a) + 4*V(p2a) + 2*V(p1a) + V(p0a)
Bflags flags 0 V = 64*V(preseta) + 32*V(ena) + 16*V(rc_ena) + 8*V(rc_starta)
+ + 4*V(locka) + 2*V(drifta) + V(erra)

.control
set num_threads=1
option noinit
tran 1n 7.01u 0 1n
meas tran state_90 find v(state) at=90n
meas tran rcode_90 find v(rcode) at=90n
meas tran dly_90 find v(dly) at=90n
meas tran band_90 find v(band) at=90n
meas tran trim_90 find v(trim) at=90n
meas tran flags_90 find v(flags) at=90n
meas tran p_90 find v(p) at=90n
meas tran state_400 find v(state) at=400n
meas tran flags_400 find v(flags) at=400n
meas tran state_1000 find v(state) at=1000n
meas tran flags_1000 find v(flags) at=1000n
meas tran state_7000 find v(state) at=7000n
meas tran flags_7000 find v(flags) at=7000n
meas tran pslverr_max max v(pslverra) from=0 to=7u
echo "state_90 = $&state_90"
echo "rcode_90 = $&rcode_90"
echo "dly_90 = $&dly_90"
echo "band_90 = $&band_90"
echo "trim_90 = $&trim_90"
echo "flags_90 = $&flags_90"
echo "p_90 = $&p_90"
echo "state_400 = $&state_400"
echo "flags_400 = $&flags_400"
echo "state_1000 = $&state_1000"
echo "flags_1000 = $&flags_1000"
echo "state_7000 = $&state_7000"
echo "flags_7000 = $&flags_7000"
echo "pslverr_max = $&pslverr_max"
.endc
.end
