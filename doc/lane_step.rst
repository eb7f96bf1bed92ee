Lane run cost
=============

The lane bench runs the whole transistor lane (clock input, mux16to4, the extracted full-rate stage and the
driver with its pads) into the channel and the far end, with KLU and a maximum time step of 12 ps. The run is
timed from the first rising edge of clk_par, which the clock path's own run finds at each corner. The driver
leaves high impedance 14 UI after that edge, once the first word has reached it, and the run stops 175 UI after
the enable, which covers the channel, the 32-bit preamble, the 127 compared bits and 3 UI for the receiver's
phase search. At tt this is 202.7 UI, against 234.7 UI with the earlier 64-bit preamble. The first word
reaches the driver about 12 UI after the first clk_par edge at tt and ss.

data[15:0] come from piecewise-linear sources through sixteen sky130_fd_sc_hd__inv_1, each the size of the
output stage of the sky130_fd_sc_hd__dfxtp_1 that stood there before. Their inputs switch on every rising edge
of clk_par, extrapolated from the first one by 16 UI a word, and clk_par keeps the 29 fF of the sixteen flop
clock pins.

The channel keeps the loss of its RLGC table lumped every 12 mm (2 mm cells with the skin and dielectric
branches every sixth cell). Each lossless stretch between two lumps is one T line a conductor with the odd
mode's impedance and delay, where it was three to six LC cells. Their breakpoint control is rel = 10 in place
of 1, so that they rarely cut the step. The far end is a differential termination and the
model uses the odd mode alone, so the common mode, which now travels as the odd mode does, reaches neither.

The bench clock is a behavioural source on each side, v = A tanh(k sin(2 pi t / UI)) / tanh(k) with
A = 0.1 V and k = 3.5, which gives 400 mVppd differential at the source with 10-90% edges of 41 ps. It starts
at its mean, rising, and reaches clk_p and clk_n through 50 ohm and 100 nF a side, as the board's AC coupling
would. A sine clipped this way has no corners, so ngspice sets no breakpoints on it.

Where the CPU goes
------------------

Each run below is the first 59.7 UI of the lane's deck at tt (27.6 UI with the driver off, then 32 driven),
taken from ``signoff sim signoff/romux.toml lane --corner tt`` on c6193ee with the logic's codes (de-emphasis
27, impedance 33 and 33) and run by hand with ``set num_threads=1``. Each row changes one thing against base.
Two runs shared the machine at a time with other simulations, so CPU seconds scatter. The counts of points and
iterations do not depend on the load. The operating point's figures are the whole analysis less the transient.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Operating point iterations
     - Operating point CPU s
     - Time points a UI
     - Rejected time points
     - Iterations a point
     - Transient CPU s
     - Transient CPU s a UI
   * - base
     - none (2 mm LC cells)
     - 2995
     - 104.2
     - 56.0
     - 342
     - 3.97
     - 195.7
     - 3.28
   * - bypass
     - ``.options bypass=1``
     - 1374
     - 48.9
     - 55.8
     - 337
     - 4.01
     - 185.8
     - 3.11
   * - lines
     - T lines between the loss lumps (51bf125)
     - 1531
     - 51.0
     - 45.6
     - 18
     - 4.13
     - 160.5
     - 2.69
   * - lines_abstol
     - lines with ``abstol=1e-10``
     - 1821
     - 48.9
     - 45.6
     - 18
     - 4.13
     - 157.6
     - 2.64
   * - lines_reltol
     - lines with ``reltol=2e-3``
     - 1321
     - 31.7
     - 45.2
     - 0
     - 4.11
     - 156.1
     - 2.61

A 9 ps step allows 44.7 time points a UI. With LC cells the lane took 56 and rejected one point in ten on the
truncation error. With T lines it rejected 18 points in 60 UI and the step stays at its maximum, and the
transient took 18% less CPU for 15% fewer iterations. The T lines are kept.

Device bypass saved 5% of the transient but left the latches of the operating point in other states (clk_par
rose 3.4 ns earlier), so it is not used. Looser tolerances barely change the count of Newton iterations, which
stays near 4.1 a point, so they are kept at their defaults.

Plain Newton fails at the operating point, and ngspice then takes dynamic gmin stepping. In runs that stop at
10 ps on the base deck, the default took 3035 iterations and 94.9 CPU s. Initial values of 1.634 V on txp, txn,
rxp and rxn, the state that the default finds, took 2932 iterations and still fell back to gmin stepping. Source
stepping alone (``gminsteps=0``) took 439 iterations and 14.7 CPU s, but 325 nodes ended more than 10 mV away
from the clock path's own operating point, most of them latches of the full-rate stage, the mux16to4 and the clock
gate, so it is not used either. The operating point costs about 50 CPU s of the lane's run with T lines.

Latch states of the operating point
-----------------------------------

The data source is timed on the first clk_par edge of the clock path's own run, so the lane must start its
dividers as that run does. The ``.ic`` lines pin the slave latches of the dividers, and gmin stepping settles the
master latches by whatever path it takes. The lane's first clk_par edge against the clock path's run, in the CI
run on ae6d718 (LC cells) and in the runs of 66d2754 (T lines):

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock path's run (ps)
     - Lane, LC cells (ps)
     - Lane, T lines (ps)
   * - tt
     - 5496.6
     - 5093.5
     - 5498.5
   * - ss
     - 5808.3
     - 5813.5
     - not run
   * - ss_cold
     - 7031.0
     - 5426.5
     - not run
   * - ff
     - 4514.1
     - 5318.5
     - not run
   * - ff_cold
     - 5272.0
     - 5273.5
     - 5273.5

Where the two disagree, the lane's clk_par runs a whole number of UI from the timing of the data source (one
early at tt, four early at ss_cold and two late at ff with LC cells). The receiver finds the latency, and every
run had no errors, but at ff the first word reached the driver about 2 UI later than the enable allows for. The master latches
are not pinned, so any change of the deck can move the lane's dividers to another state.

Length of the run
-----------------

Bits of PRBS7 repeat every 127 UI, so the far end at a bit's centre can be compared with the same bit one period
later. The table gives the largest difference in the CI run on ae6d718 (64-bit preamble, LC cells), counting
bits from the first driven bit at the far end, which comes about 11 UI after the enable.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height (mV)
     - From bit 18 (mV)
     - From bit 30 (mV)
     - From bit 32 (mV)
     - From bit 40 (mV)
   * - tt
     - 345.55
     - 4.29
     - 2.30
     - 2.30
     - 2.30
   * - ss
     - 306.72
     - 5.35
     - 3.06
     - 2.65
     - 2.65
   * - ss_cold
     - 294.88
     - 3.10
     - 2.95
     - 2.95
     - 2.95
   * - ff
     - 374.59
     - 2.41
     - 2.41
     - 2.41
     - 2.41
   * - ff_cold
     - 377.54
     - 2.66
     - 2.66
     - 2.66
     - 2.66

From bit 32 on, no bit moves more than bits long after settling do, which is the scatter of the 9 ps step and at
most 1.0% of the eye. The preamble is therefore 32 bits, and the run stops 32 UI sooner. With T lines at tt
(66d2754) bits 26 to 35 lie within 2.13 mV of their twins. The model's own runs keep a 64-bit preamble, and its
eye for the agreement row is enabled a lane preamble ahead of the first compared bit, as the lane is.

Lane bench before and after
---------------------------

Both are ``signoff sim signoff/romux.toml lane`` on the extracted stage with the logic's codes. Before is
c6193ee at tt (LC cells, 64-bit preamble), which ran beside hand runs of its own deck, and the CI run on ae6d718
at ff_cold, whose lane deck is the same and which ran beside the rest of CI. After is 66d2754 (T lines, 32-bit
preamble, 9 ps), tt and ff_cold side by side, and after, 12 ps is cdebaba, tt and ff_cold side by side on a
more heavily loaded machine. CPU seconds are ngspice's and Python's own. The lane's CPU includes its
operating point and the netlist's parsing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - UI
     - Lane CPU s
     - Lane CPU s a UI
     - Transient CPU s
     - Time points a UI
     - Iterations a UI
     - Block runs, model and logic (CPU s)
     - Errors
     - Eye height (mV)
     - Eye width (UI)
     - Energy (pJ/bit)
     - Model error (%)
   * - tt
     - before
     - 235
     - 832
     - 3.55
     - 723
     - 47.8
     - 198.7
     - 277
     - 0 of 127
     - 345.55
     - 0.844
     - 23.21
     - 3.18
   * - tt
     - after
     - 203
     - 573
     - 2.83
     - 516
     - 45.2
     - 189.7
     - 242
     - 0 of 127
     - 354.60
     - 0.844
     - 22.82
     - 0.67
   * - tt
     - after, 12 ps
     - 203
     - 636
     - 3.14
     - 565
     - 35.6
     - 161.1
     - 339
     - 0 of 127
     - 354.37
     - 0.844
     - 22.82
     - 0.73
   * - ff_cold
     - before
     - 234
     - 1199
     - 5.12
     - 1066
     - 46.7
     - 215.2
     - 453
     - 0 of 127
     - 377.54
     - 0.875
     - 25.53
     - 1.93
   * - ff_cold
     - after
     - 202
     - 679
     - 3.36
     - 563
     - 46.3
     - 213.9
     - 295
     - 0 of 127
     - 381.56
     - 0.875
     - 25.79
     - 0.86
   * - ff_cold
     - after, 12 ps
     - 202
     - 790
     - 3.91
     - 659
     - 36.5
     - 191.8
     - 378
     - 0 of 127
     - 381.48
     - 0.859
     - 25.80
     - 0.88

At tt the lane's own run fell from 832 to 573 CPU s (31%), or from 3.55 to 2.83 CPU s a UI, with 32 UI fewer,
190 Newton iterations a UI against 199, and an operating point of about 50 CPU s where it took about 100. The
two tt runs each shared the machine with one other lane run and with other simulations. The ff_cold
run before ran inside CI, so its CPU seconds are higher for the load alone, and at ff_cold the time points and
iterations a UI hardly changed. Its decks were therefore run again by hand, below.

The eye rose by 9.05 mV at tt and 4.02 mV at ff_cold, and the model error fell from 3.18 to 0.67% and from
1.93 to 0.86%, because the T lines follow the scikit-rf line more closely than the LC cells did. The ladder's
transient pulse (40 ps edges) differs from the FFT of the line's S21 by 0.99% of the main cursor with T lines
against 1.38% with LC cells, and its peak by 1 ps against 10 ps. Its Sdd21 stays within 0.20 dB of the line up
to 2.5 GHz either way, and within 0.81 dB up to 5 GHz against 0.44 dB with LC cells. The energy moved by
-0.39 pJ/bit at tt and +0.26 pJ/bit at ff_cold. It is counted from the end of the preamble, which now comes
32 UI sooner.

Both ff_cold decks were run by hand with ``set num_threads=1``, one after the other, each beside one other
lane run and other simulations: the CI deck of ae6d718 with LC cells and a 64-bit preamble, and the deck of
66d2754. Their far ends match the bench runs'.

.. list-table::
   :header-rows: 1

   * - Deck
     - UI
     - Operating point iterations
     - Operating point CPU s
     - Transient iterations
     - Time points
     - Transient CPU s
     - ngspice CPU s
     - ms an iteration
   * - LC cells, 64-bit preamble
     - 234
     - 3351
     - 91.7
     - 50360
     - 10925
     - 1100.9
     - 1186
     - 21.9
   * - T lines, 32-bit preamble
     - 202
     - 3351
     - 122.3
     - 43212
     - 9361
     - 751.4
     - 887
     - 17.4

At ff_cold the operating point took the same path with either channel, and the transient the same 214 iterations
a UI, so the saving there is the shorter run and the cheaper iteration of the T lines. The run with T lines
took 25% less CPU, on a machine that was more heavily loaded when it ran, as its operating point shows.

At 12 ps the lane took 15% fewer iterations a UI at tt and 10% fewer at ff_cold than at 9 ps. Its CPU seconds
in the table are higher, because the machine carried about 30 to 40% more load during those runs, as the block
runs' CPU seconds show.

Earlier measurements
--------------------

The runs below led to the data source and the bench clock of the present deck. Each is 80 UI of the lane's
deck at tt (36 UI with the driver off, then 44 driven) with LC cells in the channel, taken from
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
(``signoff sim signoff/romux.toml lane --corner tt`` on 58e94f4 and on b8e5cde). That was too large a change
for the CPU it saved. A 3.5 mm ladder with the loss every fourth cell has 1667 unknowns and stays within 0.2 dB
of the line up to 5 GHz, but its pulse differs from the line's by 3.2% of the main cursor, as much as the 4 mm
ladder's, so it has not been run in the lane.

A 9 ps step allows 45 time points a UI, and the lane took about 58 to 65 with the clock of these runs, two
repeating PWL sources. Each of their four corners a UI set a breakpoint, after which ngspice restarts at a
tenth of the step with first-order integration. The sinusoidal clock of the diagnostic run has no breakpoints
and took 18% fewer time points and 13% fewer iterations, which led to the clipped sine of the present bench
(see Bench clock).

The whole lane bench (``signoff sim signoff/romux.toml lane``) on the extracted stage with LC cells and a
64-bit preamble, before the data source and timing of the present deck (b8e5cde) and after them (18607a2). CPU seconds are ngspice's and Python's own, on a machine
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

An earlier record of the step check on the schematic stage moved the far end by 4.35 mV at a 10 ps step, above
the 4 mV allowed, so the step stayed at 9 ps while the channel had LC cells.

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

The lane at tt of the table above (``signoff sim signoff/romux.toml lane --corner tt`` on 66d2754, schematic
blocks with the extracted full-rate stage, T lines, 9 ps) was run again from its own deck with the maximum step
cut to 2.5 ps, with ``romux.step_check`` as ``make lane-step`` does. The two far ends are compared at the
sampling instants of the 9 ps run's compared bits, and the change must stay within 4 mV.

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
     - 354.60
     - 1.28
     - 0.21
     - 516
   * - 2.5
     - 0 of 127
     - 355.33
     - reference
     - reference
     - 1912

With LC cells the same check had moved the far end by 3.52 mV (10f3eca), so most of the step's error was in the
cells. The 2.5 ps run took 160.9 time points and 516 iterations a UI.

The same deck run by hand at a 12 ps maximum step moved the far end by at most 2.57 mV at the bit centres and
the eye height by 0.27% (354.37 mV, no errors), with 35.6 time points and 161 iterations a UI against 45.2 and
190 at 9 ps. The bench runs the lane at 12 ps since cdebaba, and the clock path's own run keeps 9 ps.
``signoff sim signoff/romux.toml lane --corner tt`` on cdebaba built the same deck as this hand run and gave
the same eye (354.37 mV, no errors), with an eye width of 0.844 UI, 22.82 pJ/bit and a model error of 0.73%.
Its lane took 636 CPU s for 203 UI (3.14 a UI) and 565 CPU s of transient, beside the ff_cold run on a machine
about 40% more heavily loaded than for 66d2754, as its block runs' 339 against 242 CPU s show.
