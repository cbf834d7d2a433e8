# sculpt_logic: timing constraints for the logic's OpenROAD flow (flow/config.mk) and for the
# flow bench's sign-off timing, one Liberty corner at a time (flow/flow.tcl).
# Sources of the numbers: rtl/README.md, section "Constraints for the flow".

# REF: the 100 MHz reference; PCLK of the APB too.
set ref_period 10.0
# DIV: the ring's top band over 16 at the fast corner: bench osc's f_top_ghz at ff_cold,
# 4.911 GHz (schematic), / 16 = 307 MHz, 3.258 ns, taken as 3.25 ns (rtl/README.md). DIV
# runs near this only during the band search (div_meter, cdc_cfg's DIV side); mash2 and
# tri_gen are held then, and their arithmetic has the bound of the locked DIV period below
# (no case analysis: every other DIV path keeps this period).
set div_period 3.25

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
# Once the tree is built (flow/post_cts.tcl, and the sign-off timing) the clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every delay, clock and data: early paths 5% fast, late paths 5% slow.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# The two clocks' own jitter (ps rms, each) is well inside these.
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# REF and DIV are asynchronous. Every path between them is a handshake bus or a two-flop
# synchroniser's first stage (rtl/README.md, "Clocks and crossings", items 3 and 4): the bus
# is read at least two destination cycles after it last changed, so each crossing path keeps a
# bound of one destination period (clock latency left out: the two trees are unrelated); a
# hold check between unrelated edges has no meaning, so it is the hold check alone that goes.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
# no hold check between the two unrelated clocks (the setup bound above stays)
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
# no hold check between the two unrelated clocks (the setup bound above stays)
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# The modulator's arithmetic (mash2's two accumulators and tri_gen's triangle): their state
# registers and P take an arithmetic result only when mash2 is not held and tri_gen runs. In
# the search, where DIV runs up to the 307 MHz above, hold and !run select a constant (mash2's
# accumulators keep their value, P and tri_gen's registers load zero). Out of it, each DIV
# period is 16 + P >= 27 ring periods (N >= 28.0 by the FREQ clamp, c >= -1): 27 / 4.911 GHz =
# 5.498 ns, taken as 5.49 ns, even at the ring's top band at the fast corner. The first edge
# after the release takes sums of registers that held still through the hold (accumulators frozen, the spread
# at zero), if N reaches the DIV side in an earlier bundle than the modulator's start: the
# sequencer starts the modulator in CLOSE, after the search that read N (not checked here:
# a FREQ write in the cycles just before CLOSE could bring N and the start in one bundle).
# The hold and run bits (cdc_cfg q[42], q[41]) and tri_gen's load keep the DIV period above.
set locked_period 5.49
set arith_from [concat \
  [get_cells -regexp {u_mash2\.(acc1|acc2|carry2_d)(\[\d+\])?\$.*}] \
  [get_cells -regexp {u_tri_gen\.(acc|k|off|down)(\[\d+\])?\$.*}] \
  [get_cells -regexp {u_cdc_cfg\.q\[([0-9]|[1-3][0-9]|40|4[3-9]|5[0-9]|6[0-7])\]\$.*}]]
set arith_to [concat \
  [get_cells -regexp {u_mash2\.(acc1|acc2|carry2_d|p)(\[\d+\])?\$.*}] \
  [get_cells -regexp {u_tri_gen\.(acc|k|off|down)(\[\d+\])?\$.*}]]
# the sets as synthesis names them: a name that changes must stop the flow, not widen a bound
if {[llength $arith_from] != 153 || [llength $arith_to] != 94} {
  error "constraint.sdc: the modulator's registers are [llength $arith_from] and [llength $arith_to], not 153 and 94"
}
# the modulator's arithmetic: one locked DIV period (see above)
set_max_delay $locked_period -from $arith_from -to $arith_to

# The ratio word P: valid from 0.2 ns to 3 ns after the DIV pin, clock tree included (the
# window that bench div sweeps at p_latch). With the capture edge one DIV period after the
# launch at the pin, an output delay of (period - 3) puts the late bound at 3 ns, and a min
# output delay of -0.2 the early bound at 0.2 ns.
set_output_delay -clock div_clk -max [expr {$div_period - 3.0}] [get_ports {p[*]}]
set_output_delay -clock div_clk -min -0.2 [get_ports {p[*]}]
set_load 0.010 [get_ports {p[*]}]

# APB, clocked by REF: the bus's master and the read data's sampler each take 30% of the REF
# period outside the block (the block keeps 40% for the read multiplexer), and hold 0.2 ns.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $apb_in
set_input_delay -clock ref_clk -min 0.2 $apb_in
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $apb_in
set apb_out [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $apb_out
set_output_delay -clock ref_clk -min 0.0 $apb_out
set_load 0.010 $apb_out
# An APB transfer takes two REF cycles (AMBA APB protocol, the setup and access phases): PSEL,
# PADDR, PWRITE and PWDATA are driven at the setup phase's edge and held through the access
# phase, and regs takes a write, and the master PRDATA and PSLVERR, only at the access phase's
# end, with PENABLE high. Every register of regs loads a new value only in a write's access
# phase (wr = psel && penable && pwrite), so DEPTH, HALF, FREQ and SSC_EN, which the FREQ
# clamp reads, change only there, and the next write or read ends two REF cycles later at the
# earliest. Paths from those inputs and registers to regs' registers and to PRDATA and PSLVERR
# therefore have two REF cycles; PENABLE keeps one.
set apb_held [concat [get_ports {psel pwrite paddr[*] pwdata[*]}] \
  [get_cells -regexp {u_regs\.(depth|half|freq|ssc_en)(\[\d+\])?\$.*}]]
set apb_dest [concat [get_cells -regexp {u_regs\..*}] [get_ports {prdata[*] pslverr}]]
if {[llength [get_cells -regexp {u_regs\.(depth|half|freq|ssc_en)(\[\d+\])?\$.*}]] != 43} {
  error "constraint.sdc: DEPTH, HALF, FREQ and SSC_EN are not 43 registers (FREQ keeps 21: its top four bits are constants of the clamp)"
}
# a two-cycle APB transfer (see above)
set_multicycle_path -setup 2 -from $apb_held -to $apb_dest
# the hold check stays at the launch edge
set_multicycle_path -hold 1 -from $apb_held -to $apb_dest

# To the analog and the status pins: REF-domain flops (rtl/README.md, "Clocks and crossings"),
# taken by the analog cells as levels. Timed as REF outputs with the APB's budget.
set ana_out [get_ports {band[*] trim[*] rcode[*] dly[*] preset en rc_en rc_start lock drift err state[*]}]
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $ana_out
set_output_delay -clock ref_clk -min 0.0 $ana_out
set_load 0.020 $ana_out

# Asynchronous inputs, each into a two-flop synchroniser (crossing items 1, 2, 5, 5a): the
# monitors' flags into REF and the power-on reset into both domains' rst_sync (asserted
# asynchronously, released on the domain's clock). Each keeps a bound from the pin (clock
# latency left out): one REF period for the flags, one DIV period for the reset.
set mon_in [get_ports {rc_trip vt_hi vt_lo vt_chi vt_clo late}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $mon_in
# input delays of zero on the clock they enter, so that the bounds below start at the pin
set_input_delay -clock ref_clk 0 $mon_in
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_input_delay -clock div_clk 0 -add_delay [get_ports rst_n]
set_max_delay $ref_period -ignore_clock_latency -from $mon_in
set_max_delay $div_period -ignore_clock_latency -from [get_ports rst_n]
# the flags and the reset are asynchronous: no hold check from them (the bounds above stay)
set_false_path -hold -from [concat $mon_in [get_ports rst_n]]
