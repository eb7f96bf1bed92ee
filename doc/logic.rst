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
sequencer      clk_word             reset, bias wait, pull-up step, pull-down step, data, idle, wake, fail, clock detector
cal_loop       clk_word             successive approximation and background updates on the synchronised comparator output
prbs           clk_word             PRBS7 and PRBS31 words, unrolled in slices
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

The sequencer raises ck_en in bias and leaves bias after 256 word clocks once its clock detector has seen
3 edges. It then runs the pull-up and pull-down steps and wakes into data or PRBS, or goes to idle. A step
times out after 255 word clocks and wake after 63, into fail. Wake raises ck_en, waits until a two-edge
clk_par count has been seen through two flops, releases the FIFO, waits until reading has started and no
bundle is pending, and raises drv_en. Idle lasts at least 3 word clocks before wake. Each comparison takes a
slot of 16 word clocks (rep_en high for 8, the comparator clock 4 after rep_en, cmp_out through two flops).
A failed step keeps every code register and the driver's bundle at their values from before it.

In data mode the background loop runs one comparison in every four slots, cycling through the pull-up and
pull-down each at its code and one above, and brackets each replica at codes 0 and 63 once every 20
comparisons (1280 word clocks). A code moves one step only after four agreeing answers, at a word boundary.
A working replica and comparator answer differently at codes 0 and 63, while an open or shorted rext or a
stuck comparator gives one answer at both, and no step count can tell such a fault from drift. On a failed
bracket, or four answers that ask past a rail, the loop raises status bit 8, stops comparing and walks both
codes back one step a slot to the last codes where a code and the next one disagreed. The data keeps running.
The agreement counters and the bracket phase are kept across idle and cleared only on a code step, a
recalibration or a failure, so data sent in bursts between idles still moves the codes.

Clock detector
--------------

The gearbox runs a free-running 3-bit count on clk_par and gives its bit 2 as ``beat``. beat crosses into
clk_word with the wake count through the 2-bit running_sync1 and running_sync2 pair, which keeps the instance
names that the flow's crossing constraints list. The detector is armed in bias, in data and in wake after
the FIFO release, and is disarmed from idle entry until wake's count, so a gated clk_par never reads as lost.

===============================  =======================================  ======================================================
Event                            Limit                                    Response
===============================  =======================================  ======================================================
no clock at bring-up             CLOCK_TIMEOUT = 786,432 word clocks      fail, status bit 10 (clock time-out)
                                 (10.1 ms) in bias
clock stops in data or PRBS      LOST_CLOCKS = 4 word clocks without a    idle path, sticky status bit 9 (clock lost), then wake
                                 detector edge                            for up to CLOCK_TIMEOUT
no clock back in wake            CLOCK_TIMEOUT                            fail, status bit 10
===============================  =======================================  ======================================================

Bit 9 is cleared only by a recalibration. A stop is seen 7 to 9 word clocks after it begins, because beat
toggles every second word clock and crosses through two flops. A stop shorter than about 7 word clocks is not
detected. Idle entry resets the FIFO pointers, so reading restarts from an empty FIFO when the clock
returns.

Bit order
---------

word[31] is sent first, the gearbox sends word[31:16] first as data[15:0], and data[15] is the first bit of
each half-word. d[3] of mux16to4 carries bits 15, 11, 7 and 3, d[2] 14, 10, 6 and 2, d[1] 13, 9, 5 and 1, and
d[0] 12, 8, 4 and 0.

Logic bench
-----------

``make cal`` (``python3 -m dv.bench``, bench logic) runs the RTL in Icarus under cocotb against stand-ins
made from its own ngspice runs at tt: the replica curves from the zcal sweep, moving with temperature, the
comparator with a given offset, the clocks' wake latency from a run of the clock path, and the link model's
far-end checker. Every clock-crossing flop resolves a capture inside a 100 ps window at random, from a fixed
seed. The crossing model (``dv/cdc_flop.sv``) never lets a synchroniser's second flop take the first flop's
new value at the same edge. Every case checks at each read that the FIFO held two or three words.

==============================================================  ======================================================================  =================================================
Case                                                            Checks                                                                  Result
==============================================================  ======================================================================  =================================================
calibration_tt                                                  codes equal the reference search, impedance within 10%, data correct    codes 33/33
rext_open, rext_shorted, pull_down_weak, pull_down_strong       a failed step at power-on and on a recalibration ends flagged in fail   flagged and held
                                                                with every code held
background_rext_open, _rext_shorted, _stuck_low, _stuck_high    a wrong answer in data mode at 33/33                                    frozen on the last good pair after at most 1 step
background_after_drift                                          the same after drift from -40 to 85 C                                   frozen on the last good pair
end_step_low, end_step_high                                     a target in the end step passes                                         pass
temperature_drift                                               -40 to 85 C over 16384 word clocks                                      pass
bursty_drift                                                    the same drift with data in bursts of 1000 word clocks between idles    2.67% from 50 ohm, 16 code moves, ends at 35/40
cold_start_0.5ms, _1.5ms, _3ms                                  clock starts 0.5, 1.5 and 3 ms after reset                              bias left at 38,890, 116,650 and 233,291 word
                                                                                                                                        clocks, data at 33/33
cold_start_never                                                clock never starts                                                      fail with status bit 10
clock_loss_data_8, _100, clock_loss_prbs7_8, _100               clock stopped for 8 and 100 word clocks in data and PRBS7               seen 7 to 9 word clocks after the stop, data
                                                                                                                                        back 12 to 13 after the clock, FIFO at 3 words
steady, steady_offset                                           8192 word clocks at 27 C                                                0 code changes
deemph_write                                                    codes written in data mode, checker on every bit                        pass
idle_write_pointer                                              idle at all eight write-pointer values                                  pass
phase_sweep                                                     24 clk_par phases with random code writes                               no mixed bundle
wake_patterns                                                   PRBS7, idle, PRBS31, idle, PRBS7, each checked bit by bit               0 errors, 0 codes changed
reset                                                           every output during and after reset, clk_par stopped                    0 bits X or Z
==============================================================  ======================================================================  =================================================

These results come from the logic bench at tt recorded in ec48541 (``signoff sim signoff/romux.toml logic
--corner tt``, 29 cases, all passing), whose figures are failures 0, cal_fail_flagged 2, cal_fail_missed 0,
background_fail_missed 0, reset_unknown_outputs 0, wake_word_clocks 14 and codes_changed 0. bursty_drift
ends at the codes that a fresh calibration at 85 C gives.

The logic_corners bench (``python3 -m dv.bench --corners``) runs the calibration case at each of the five
corners, on that corner's own replica curves and wake latency. In the run recorded in ec48541 it gave 0
failures with codes 33/33 at tt, 48/55 at ss, 45/39 at ss_cold, 24/26 at ff and 20/16 at ff_cold.

The planted faults pull_down_sense (the pull-up sense in the pull-down step), pull_down_fail_ignored (a
failed pull-down step sent on to wake) and background_no_walk_back (a background failure frozen where it is
found) each rerun the logic bench and turn rows logic_bench, logic_cal_fail_missed and logic_background_fail
into misses. Run by hand on patched copies (recorded in a353533), they gave 6 failures, 2 missed calibration
failures and 3 missed background failures. With background_no_walk_back the codes froze at 32/33 and 34/33
where the last good pair was 33/33.

Open
----

No finding of the design review on the logic is open. The clock input's own start-up from uncharged
coupling capacitors is not simulated yet (design review, C4).
