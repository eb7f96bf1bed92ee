Lane run cost
=============

The lane bench runs the whole transistor lane (clock input, mux16to4, the extracted full-rate stage and the
driver with its pads) into the channel ladder and the far end, with KLU and a maximum time step of 9 ps. The
run is timed from the first rising edge of clk_par, which the clock path's own run finds at each corner. The
driver leaves high impedance 14 UI after that edge, once the first word has reached it, and the run stops
207 UI after the enable, which covers the channel, the 64-bit preamble, the 127 compared bits and 3 UI for the
receiver's phase search. At tt this is 234.6 UI, where the earlier fixed timing ran 248 UI with the enable at
36 UI. The first word reaches the driver about 12 UI after the first clk_par edge at tt and ss.

data[15:0] come from piecewise-linear sources through sixteen sky130_fd_sc_hd__inv_1, each the size of the
output stage of the sky130_fd_sc_hd__dfxtp_1 that stood there before. Their inputs switch on every rising edge
of clk_par, extrapolated from the first one by 16 UI a word, and clk_par keeps the 29 fF of the sixteen flop
clock pins. The channel ladder keeps its 2 mm cells with the skin and dielectric branches lumped every sixth
cell.

The bench clock is a behavioural source on each side, v = A tanh(k sin(2 pi t / UI)) / tanh(k) with
A = 0.1 V and k = 3.5, which gives 400 mVppd differential at the source with 10-90% edges of 41 ps. It starts
at its mean, rising, and reaches clk_p and clk_n through 50 ohm and 100 nF a side, as the board's AC coupling
would. A sine clipped this way has no corners, so ngspice sets no breakpoints on it.

Where the CPU goes
------------------

Each run below is 80 UI of the lane's deck at tt (36 UI with the driver off, then 44 driven), taken from
``signoff sim signoff/romux.toml lane --corner tt`` on the extracted stage with the logic's codes (de-emphasis
27, impedance 33 and 33), and run by hand with ``set num_threads=1``. Each row changes one thing against the
row it names. Other simulations shared the machine, so the CPU time of an iteration scattered from 16 to
29 ms. The counts of time points and iterations do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Time points a UI
     - Iterations a point
     - Iterations a UI
     - Transient CPU s
     - CPU s a UI
   * - base
     - signoff's, with 16 dfxtp_1 and 2 mm cells
     - 64.9
     - 3.78
     - 246
     - 477
     - 5.96
   * - pwl
     - base with 16 inv_1 as the data source
     - 65.1
     - 3.78
     - 246
     - 377
     - 4.71
   * - pwl_ladder4
     - pwl with 4 mm cells, the loss every third cell
     - 57.9
     - 3.84
     - 223
     - 291
     - 3.64
   * - sineclock
     - base with a sinusoidal bench clock
     - 53.3
     - 3.99
     - 213
     - 485
     - 6.06

The data source's flops were 384 of about 1,900 MOSFETs and cost a fifth of the CPU at the same iterations,
where the inverters add 32.

The 2 mm ladder has 2273 unknowns, and 4 mm cells with the loss every third cell have 1745. The coarser ladder
stays within 0.2 dB of the scikit-rf line up to 2.5 GHz and 0.7 dB up to 5 GHz and its pulse matches the FFT
of its own S21, so it meets the bounds of tests/test_channel.py, and it took 11% fewer time points. Its pulse
response differs from the line's by up to 3.5% of the main cursor, against 1.2% for 2 mm cells, and the whole
lane at tt with it gave an eye of 331.46 mV against 344.92 mV and a model error of 7.53% against 3.33%
(``signoff sim signoff/romux.toml lane --corner tt`` on 58e94f4 and on b8e5cde). That is too large a change
for the CPU it saves, so the ladder stays at 2 mm. A 3.5 mm ladder with the loss every fourth cell has 1667
unknowns and stays within 0.2 dB of the line up to 5 GHz in the ladder's own transfer, but it has not been run
in the lane.

A 9 ps step allows 45 time points a UI, and the lane took about 58 to 65 with the clock of these runs, two
repeating PWL sources. Each of their four corners a UI set a breakpoint, after which ngspice restarts at a
tenth of the step with first-order integration. The sinusoidal clock of the diagnostic run has no breakpoints
and took 18% fewer time points and 13% fewer iterations, which led to the clipped sine of the present bench
(see Bench clock). The operating point before the transient takes about 47 CPU s a run on top of the table.
The pads were not run wired straight to the far end again.

Lane bench before and after
---------------------------

The whole lane bench (``signoff sim signoff/romux.toml lane``) on the extracted stage, before the new data
source and timing (b8e5cde) and after them (18607a2). CPU seconds are ngspice's and Python's own, on a machine
shared with other simulations. At tt the clock path's wake run took 3037 to 3044 time points and about
11,440 iterations in each run but 92 to 126 CPU s, which shows the scatter of the block runs. The lane took 233
iterations a UI before and after, so its saving is the data source's cost per iteration (23.1 against
19.4 ms at tt) and the shorter run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - UI
     - Lane CPU s
     - Lane CPU s a UI
     - Block runs, model and logic (CPU s)
     - Whole bench CPU s a UI
     - Eye (mV)
     - Energy (pJ/bit)
     - Model error (%)
   * - tt
     - before
     - 248
     - 1306
     - 5.27
     - 323
     - 6.57
     - 344.92
     - 21.93
     - 3.33
   * - tt
     - after
     - 235
     - 1098
     - 4.68
     - 421
     - 6.46
     - 344.95
     - 22.03
     - 3.32
   * - ss
     - before
     - 248
     - 1031
     - 4.16
     - 382
     - 5.70
     - 305.17
     - 20.04
     - 4.92
   * - ss
     - after
     - 235
     - 956
     - 4.06
     - 353
     - 5.57
     - 305.18
     - 20.12
     - 4.91

The earlier record of this check on the schematic stage moved the far end by 4.35 mV at a 10 ps step, above
the 4 mV allowed, so the step stays at 9 ps. The preamble stays at 64 bits, so the far end's baseline settles
as before.

Bench clock
-----------

The PWL clock had 40 ps ramps (32 ps from 10 to 90%), and the clipped sine is 10% steeper at its crossing and
41 ps from 10 to 90%. Both cross their mean rising at t = 0. The first clk_par edge that the clock path's run
found at tt moved by 1.1 ps, from 5494.2 to 5495.3 ps.

Both runs below are ``signoff sim signoff/romux.toml lane --corner tt`` with the schematic blocks and the
extracted full-rate stage, on 05df3e2 (PWL clock) and 10f3eca (clipped sine), with the logic's codes
(de-emphasis 27, impedance 33 and 33). Each lane ran 234.7 UI. The two ran at the same time on a machine shared
with other simulations. CPU seconds are ngspice's own, and the lane's include its operating point of about
97 CPU s.

.. list-table::
   :header-rows: 1

   * - Bench clock
     - Time points a UI
     - Iterations a point
     - Iterations a UI
     - Transient CPU s
     - Lane CPU s
     - Lane CPU s a UI
     - Block runs, model and logic (CPU s)
   * - PWL
     - 60.2
     - 3.92
     - 236
     - 725
     - 823
     - 3.51
     - 359
   * - clipped sine
     - 47.7
     - 4.15
     - 198
     - 656
     - 753
     - 3.21
     - 254

The clipped sine took 21% fewer time points and 16% fewer iterations a UI. The transient's CPU fell by only
10%, because an iteration took 14.1 ms against 13.1 ms. Both runs shared the machine, so that difference has
not been traced to the deck. The clock path's wake run took 2397 time points and 9767 iterations against 3002
and 11,639 (55 against 94 CPU s), and that run is most of the fall in the block runs' CPU.

.. list-table::
   :header-rows: 1

   * - Bench clock
     - Errors
     - Eye height (mV)
     - Eye width (UI)
     - Energy (pJ/bit)
     - Model error (%)
   * - PWL
     - 0 of 127
     - 345.73
     - 0.859
     - 23.00
     - 3.09
   * - clipped sine
     - 0 of 127
     - 345.45
     - 0.859
     - 23.00
     - 3.17

The two far ends differ by at most 0.72 mV at the sampling instants of the compared bits, which are the same
in both runs.

Accuracy of the time step
-------------------------

The clipped-sine lane of the table above (``signoff sim signoff/romux.toml lane --corner tt`` on 10f3eca,
schematic blocks with the extracted full-rate stage, 9 ps) was run again by hand from its own deck with the
maximum step cut to 2.5 ps, with ``romux.step_check`` as ``make lane-step`` does. The two far ends are compared
at the sampling instants of the 9 ps run's compared bits, and the change must stay within 4 mV.

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - Errors
     - Eye height (mV)
     - Largest change at the bit centres (mV)
     - Change of eye height (%)
     - Transient CPU s
   * - 9
     - 0 of 127
     - 345.45
     - 3.52
     - 1.22
     - 656
   * - 2.5
     - 0 of 127
     - 349.73
     - reference
     - reference
     - 1663

At the 2.5 ps run's own sampling instants, 6.3 ps earlier, the largest change is 3.56 mV. The eye height moves
by 4.28 mV, more than any bit, because it is the lowest one less the highest zero, which can move in opposite
directions, and the two runs sample at different phases (0.125 and 0.109 UI). The 2.5 ps run took 161 time
points and 519 iterations a UI and 1767 CPU s with its operating point. The earlier record of this check, on
the 4 mm ladder with the PWL clock (58e94f4), moved the far end by 3.91 mV. ``make lane-step`` runs the same
check on the lane of ``make lane`` at tt and rewrites this section.
