Logic
=====

The logic (``rtl/``, top ``romux_logic``) runs on two clocks. clk_word (77.76 MHz) comes from the framer and
always runs. clk_par (155.52 MHz, ck/16 from mux16to4) is exactly twice clk_word at an arbitrary phase and
stops in idle. The registers, sequencer, calibration loop, PRBS source and mode table are on clk_word, so they
keep working while the serialiser's clocks are stopped. Its ports and registers are in the README.

=============  ===================  =================================================================================================
Block          Clock                Function
=============  ===================  =================================================================================================
regs           clk_word             mode, de-emphasis code, code overrides, status
sequencer      clk_word             reset, bias wait, pull-up step, pull-down step, data, idle, wake, fail, each wait with a time-out
cal_loop       clk_word             successive approximation and background updates on the synchronised comparator output
prbs           clk_word             PRBS7 and PRBS31 words
mode_table     clk_word             clock enable, driver enable and word source for each mode
fifo, gearbox  clk_word to clk_par  four-word Gray FIFO, 32:16, code bundle crossing
=============  ===================  =================================================================================================

Words cross into clk_par through the FIFO, and the gearbox starts reading once two words are in, so
occupancy stays at two or three. The write side never waits for room, because its view of the read pointer
lags by up to three words, and the read side flags a read at a level of zero or above four. The de-emphasis
and impedance codes cross as one 17-bit bundle. A clk_word holding register stays still while a load toggle
passes two clk_par flops, and the clk_par code register then loads from it at a word boundary. Every flop has
an asynchronous power-on reset, because clk_par is stopped while the slice comes out of reset. Idle entry
resets only the FIFO pointers, their synchronisers and the 32:16 phase, never a code.

The sequencer waits 256 word clocks for the bias, then runs the pull-up and pull-down steps, then wakes into
data or PRBS, or goes to idle. A step times out after 255 word clocks and wake after 63, into fail. Wake
raises ck_en, waits until a two-edge clk_par count has been seen through two flops, releases the FIFO, waits
until reading has started and no bundle is pending, and raises drv_en. Each comparison takes a slot of 16 word
clocks (rep_en high for 8, the comparator clock 4 after rep_en, cmp_out through two flops). A failed step
keeps every code register and the driver's bundle at their values from before it.

In data mode the background loop runs one comparison in every four slots, cycling through the pull-up and
pull-down each at its code and one above, and brackets each replica at codes 0 and 63 once every 20
comparisons (1280 word clocks). A code moves one step only after four agreeing answers, at a word boundary.
A working replica and comparator answer differently at codes 0 and 63, while an open or shorted rext or a
stuck comparator gives one answer at both, and no step count can tell such a fault from drift. On a failed
bracket, or four answers that ask past a rail, the loop raises status bit 8, stops comparing and walks both
codes back one step a slot to the last codes where a code and the next one disagreed. The data keeps running.

Bit order
---------

word[31] is sent first, the gearbox sends word[31:16] first as data[15:0], and data[15] is the first bit of
each half-word. d[3] of mux16to4 carries bits 15, 11, 7 and 3, d[2] 14, 10, 6 and 2, d[1] 13, 9, 5 and 1, and
d[0] 12, 8, 4 and 0.

Logic bench
-----------

``make cal`` (``python3 -m dv.bench``, bench logic) runs the RTL in Icarus under cocotb against the model's
stand-ins: the replica curves of each corner from the zcal sweep, moving with temperature, the comparator
with a given offset, the clocks' wake latency from a run of the clock path, and the link model's far-end
checker. Every clock-crossing flop resolves a capture inside a 100 ps window at random, from a fixed seed.
Every case checks at each read that the FIFO held two or three words.

============================================================  ===============================================================================================================  ===================================================================
Case                                                          Checks                                                                                                           Result
============================================================  ===============================================================================================================  ===================================================================
calibration_tt to calibration_ff_cold                         codes equal the reference search, impedance within 10%, data correct                                             codes 33/33, 48/55, 45/39, 24/26, 20/16, at most 2.7% from 50 ohm
rext_open, rext_shorted, pull_down_weak, pull_down_strong     a failed pull-up or pull-down step at power-on and on a recalibration ends flagged in fail with every code held  all four flagged and held
background_rext_open, _rext_shorted, _stuck_low, _stuck_high  a wrong answer in data mode at 33/33                                                                             flagged after 99 to 1379 word clocks, frozen at 33/33, data correct
end_step_low, end_step_high                                   a target in the end step passes                                                                                  codes 0/0 and 62/62
temperature_drift                                             -40 to 85 C over 16384 word clocks                                                                               at most 2.0% from 50 ohm, 16 code moves, not flagged
steady, steady_offset                                         8192 word clocks at 27 C                                                                                         0 code changes in 128 comparisons
deemph_write                                                  codes written in data mode, checker on every bit                                                                 0 errors in 20704 bits
idle_write_pointer                                            idle at all eight write-pointer values                                                                           8 of 8, wake in 11 word clocks, 0 codes changed
phase_sweep                                                   24 clk_par phases with random code writes                                                                        2670 random resolutions, no mixed bundle
wake_patterns                                                 PRBS7, idle, PRBS31, idle, PRBS7, each checked bit by bit                                                        0 errors, 0 codes changed
reset                                                         every output during and after reset, clk_par stopped                                                             0 bits X or Z
============================================================  ===============================================================================================================  ===================================================================

These results come from one run with one case at a time (``python3 -m dv.bench --jobs 1``, stand-ins from
schematic runs), which took 2048 CPU s with its stand-ins. The planted faults pull_down_sense (the pull-up
sense in the pull-down step) and pull_down_fail_ignored (a failed pull-down step sent on to wake) turn rows
logic_bench and logic_cal_fail_missed into misses.

Open
----

Cases for data in bursts between idles while the die heats (C2, row logic_bursty_drift), a late serial clock
at bring-up (C4, logic_cold_start) and a clock lost in data mode (Q4, logic_clock_loss_missed) are not built,
and the sequencer has no clock detector yet. No planted fault targets logic_background_fail (C3).
