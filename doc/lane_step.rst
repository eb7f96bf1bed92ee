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

A 9 ps step allows 45 time points a UI, and the lane takes about 58 to 65. The bench clock's two pulse sources
set four breakpoints a UI, and after each one ngspice restarts at a tenth of the step with first-order
integration. The sinusoidal clock of the diagnostic run has no breakpoints and took 18% fewer time points and
13% fewer iterations. A bench clock with real edges and no breakpoints (a behavioural source of the same
shape) would save about as much, and is left to the clock bench's own change. The operating point before the
transient takes about 47 CPU s a run on top of the table. The pads were not run wired straight to the far end
again.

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

Accuracy of the time step
-------------------------

The lane at tt with the new data source and timing and the 4 mm ladder (``signoff sim signoff/romux.toml lane
--corner tt`` on 58e94f4, 9 ps) was compared with its deck run by hand at a 2.5 ps maximum step. In the 2.5 ps
deck the data source and the driver enable switch 8 ps earlier, because its clk_par phase came from the clock
path's run on b8e5cde, where sixteen flops loaded clk_par. The two far ends are compared at the sampling
instants of the compared bits.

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
     - 331.46
     - 3.91
     - 0.58
     - 1004
   * - 2.5
     - 0 of 127
     - 333.39
     - reference
     - reference
     - 2376

At the 2.5 ps run's own sampling instants, 6 ps later, the largest change is 4.29 mV. The lane with the 2 mm
ladder has not been run at 2.5 ps. ``make lane-step`` runs that check on the lane of ``make lane`` at tt and
rewrites this section.
