# clocks
# clk_par runs at exactly twice clk_word at an arbitrary phase, so every path between the two is a
# crossing with its own bound below, and nothing else may join them
create_clock -name clk_par -period 6.430 -waveform {0 3.215} [get_ports clk_par]
create_clock -name clk_word -period 12.860 [get_ports clk_word]

# corner
# the flow holds both libraries at once and takes the slow figures for setup and the fast ones for hold;
# a timing run with one library sets timing_corner to slow or fast first
source flow/mux16to4_timing.sdc
if {[info exists ::timing_corner]} {
  set late_corner $::timing_corner
  set early_corner $::timing_corner
} else {
  set late_corner slow
  set early_corner fast
}
array set rc_scale {slow 1.11 fast 0.89}

# clock tree
# before the tree is built the outputs are timed with an estimated insertion delay, and once it exists
# with the tree's own
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
} else {
  set_clock_latency 0.8 [all_clocks]
}

# jitter of ck/16 and supply noise on mux16to4's clock chain, which its simulation leaves out
set_clock_uncertainty 0.050 [get_clocks clk_par]
# jitter of the framer's clock
set_clock_uncertainty 0.100 [get_clocks clk_word]

set_input_transition $clk_par_slew_ns($late_corner) [get_ports clk_par]
# the framer's clock driver, a kit buf_8 class edge over a few hundred um
set_input_transition 0.200 [get_ports clk_word]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {word* reg_request reg_write reg_address* reg_write_data* cmp_out rst_n}]
# wires of about 150 um to the code register, impedance_cal and the register port, with their input gates
set_load 0.030 [all_outputs]
# 50 um of met2 to mux16to4 and one latch or flop input
set_load 0.012 [get_ports data*]

# data to mux16to4
# mux16to4 closes its latches and flops on the falling edge of clk_par at its own clk_par pin, half a
# period after the rising edge that launches the data there. The rising edge reaches the logic late by the
# clk_par wire and then the tree, and the data come back over their own wire, so the output delay is the
# two wires, the simulated setup and the part of the half period that clk_par's high time falls short by.
# clk_par wire: 300 um of met3 (the 60 fF that the mux16to4 bench hangs on clk_par) at 0.16 ohm/um and
# 0.2 fF/um, into 5 fF of the logic's clock root, as an Elmore delay
set clk_par_wire_ns [expr {0.16 * 300 * (0.2 * 300 / 2 + 5) * 1e-6}]
# data wire: 50 um of met2 at 0.89 ohm/um and 0.2 fF/um into 2 fF of latch input
set data_wire_ns [expr {0.89 * 50 * (0.2 * 50 / 2 + 2) * 1e-6}]

set late_rc [expr {$rc_scale($late_corner) * $rc_scale($late_corner)}]
set early_rc [expr {$rc_scale($early_corner) * $rc_scale($early_corner)}]
set data_late_ns [expr {($clk_par_wire_ns + $data_wire_ns) * $late_rc + $mux16to4_setup_ns($late_corner) \
                        + 3.215 - $clk_par_high_min_ns($late_corner)}]
set data_early_ns [expr {($clk_par_wire_ns + $data_wire_ns) * $early_rc - $mux16to4_hold_ns($early_corner) \
                         + 3.215 - $clk_par_high_max_ns($early_corner)}]
set_output_delay $data_late_ns -max -clock clk_par -clock_fall [get_ports data*]
set_output_delay $data_early_ns -min -clock clk_par -clock_fall [get_ports data*]

# driver codes
# the code register at the driver takes dem, pu and pd after clk_par's falling edge has passed two flops
# on ck, so they must settle within half a clk_par period
set_output_delay 3.215 -max -clock clk_par [get_ports {dem* pu* pd*}]
set_output_delay 0.000 -min -clock clk_par [get_ports {dem* pu* pd*}]

# framer and register port
# word and clk_word leave the framer together, and 40% of the period covers its clock-to-output time and
# the route; the register port and the analog controls are held to the same budget
set word_inputs [get_ports {word* reg_request reg_write reg_address* reg_write_data*}]
set word_outputs [get_ports {reg_read_data* ck_en drv_en rep_en cmp_clk cmp_sel rep_pu* rep_pd*}]
set_input_delay 5.144 -max -clock clk_word $word_inputs
set_input_delay 0.500 -min -clock clk_word $word_inputs
set_output_delay 5.144 -max -clock clk_word $word_outputs
set_output_delay 0.000 -min -clock clk_word $word_outputs

# crossings
# Each crossing is a first synchroniser flop, or a register that is read only after a synchronised flag,
# and its data path is held to one clk_par period with the clocks' insertion delays left out. The bound
# is well under clk_word's period, so the bits of the Gray pointer cannot skew by a whole write. The hold
# checks go, because the two clocks have no fixed phase.
set crossing_ns 6.430

# clk_word to clk_par: Gray write pointer, words read from the FIFO, the code bundle and its load toggle,
# and the FIFO hold and clock enable, which release read-side and wake-count resets
set into_par [get_pins {words.write_gray_sync1.q*/D serial.data*/D serial.low_half*/D serial.code_register.q*/D
                        serial.toggle_sync1.q*/D words.reset_first*/RESET_B words.read_reset_n*/RESET_B
                        serial.count*/RESET_B}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk_word] -to $into_par
set_false_path -hold -from [get_clocks clk_word] -to $into_par

# clk_par to clk_word: read-side release, first read, FIFO error, code load done and clk_par running
set into_word [get_pins {words.released_sync1.q*/D words.reading_sync1.q*/D error_sync1.q*/D
                         codes.done_sync1.q*/D control.running_sync1.q*/D}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk_par] -to $into_word
set_false_path -hold -from [get_clocks clk_par] -to $into_word

# asynchronous inputs
# cmp_out meets a two-flop synchroniser. rst_n is released on clk_word through one, and on clk_par while
# that clock is stopped, so it needs only the same bound to every reset pin and no removal check. Both are
# referenced to clk_word at the port, which gives the bound a start.
set_input_delay 0.000 -clock clk_word [get_ports {cmp_out rst_n}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports {cmp_out rst_n}]
set_false_path -hold -from [get_ports {cmp_out rst_n}]
