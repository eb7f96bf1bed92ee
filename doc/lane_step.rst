Lane bench
==========

The lane bench (``python3 -m romux.lane``, bench lane) runs the whole data path on transistors at one corner
with the codes that the logic finds. At its corner it sweeps the replicas, runs the clock path for the wake
latency and the phase of clk_par, builds the link model at the codes of the reference search and takes the
model's de-emphasis code. It then runs the logic in Icarus against that corner's curves from reset through
calibration into PRBS7, and the transistor lane (clock_input, mux16to4, the extracted full-rate stage, the
code register and the driver with its pads) at the logic's impedance codes into the channel ladder and the
far end. The far end is compared with the logic's own 32-bit words, so the lane also checks the bit order from
word to pad. The model's eye on exactly the lane's 127 bits gives model_error_pct.

Deck
----

The sixteen inputs of mux16to4 are driven by sky130_fd_sc_hd__inv_1 (the size of a dfxtp_1's output stage)
whose inputs switch on every rising edge of the lane's own clk_par, with the data[15:0] recorded from the
logic's gearbox. clk_par keeps the 29 fF of the sixteen flop clock pins. The kit flops that stood there were
384 of about 1,900 MOSFETs and cost a fifth of the lane's CPU at the same iterations.

The bench clock is v = A tanh(k sin(2 pi t / UI)) / tanh(k) on each side with A = 0.1 V and k = 3.5, which
gives 400 mVppd at the source with 41 ps edges (10 to 90%) and sets no breakpoints. It reaches the pads
through 50 ohm and 100 nF a side and starts at its mean. The capacitors' state is set by .ic, with the pads
at 2/3 vdd and the board side at the source's mean (0 V), and the deck runs ``optran 1 1 1 0 10u 0`` before
its first analysis, so a failed operating point ends the run instead of falling back to ngspice's transient
operating point. Against two
PWL sources it took 21% fewer time points a UI in the lane at tt (PWL on 05df3e2, clipped sine on 10f3eca),
with the far ends within 0.72 mV at the compared bits.

The run is timed from the first rising edge of clk_par. The driver is held at high impedance until 14 UI
after it, once the first word has reached the driver, then sends a 32-bit preamble and one 127-bit period of
PRBS7, and the run stops 175 UI after the enable. From bit 32 on, each far-end bit differed from the same bit
one PRBS7 period later by no more than well-settled bits did (at most 2.95 mV, at ss_cold, CI run on ae6d718),
so the compared bits start on a settled baseline.

The transient runs with KLU and a 12 ps maximum step, where the clock path's own run keeps 9 ps, and the step
is checked against a run at 2.5 ps (Accuracy of the time step, below). Between the channel's loss lumps each lossless stretch is one
T line a conductor (rel = 10). LC cells there rejected one time point in ten on truncation error, and the T
lines cut the transient's CPU by 18% at the same accuracy.

The bench receiver (``romux/receiver.py``) finds the latency by correlation and the sampling phase with the
fewest errors and then the largest eye. It rejects a record with a time step of more than twice the maximum
step or one that ends within a UI of the compared bits, and counts a sample within 1 mV of the threshold as an
error. Energy per bit is the supply power of clock_input, mux16to4, fullrate_stage, code_register and driver
over the compared bits, termination included, and each block's share is printed as well. The bench ends
its log with ``lane at CORNER: X CPU s a UI``, from the lane transient's own CPU.

Figures
-------

=======  ==========  ===============  ========  ===============================  ===============  ===================================  ============  =======  =================
Corner   Model code  Impedance codes  Eye (mV)  Model eye on the same bits (mV)  Energy (pJ/bit)  Block runs, model and logic (CPU s)  Lane (CPU s)  Lane UI  Lane (CPU s a UI)
=======  ==========  ===============  ========  ===============================  ===============  ===================================  ============  =======  =================
tt       27          33, 33           354.37    356.96                           22.82            423                                  792           203      3.91
ss       28          48, 55           313.90    319.74                           20.67            366                                  805           203      3.96
ss_cold  28          45, 39           301.41    323.03                           19.85            409                                  876           206      4.24
ff       27          24, 26           378.58    382.97                           27.47            375                                  910           200      4.54
ff_cold  27          20, 16           381.48    384.84                           25.80            464                                  999           202      4.94
=======  ==========  ===============  ========  ===============================  ===============  ===================================  ============  =======  =================

These are the lane bench of the CI run on 81f73f5, extracted stage with the other blocks on their schematics,
with the other benches of CI running beside it. The block runs then came partly from a store shared with
the zcal, model and logic benches, which the project has since removed (design review, C1). At tt the driver
with the termination and the code register took 40.8 mW against 34 mW budgeted, and the lane's 56.8 mW is
inside the 59 mW budgeted for these blocks (datasheet, Budgets).

Solver settings
---------------

Device bypass saved 5% but left the operating point's latches in other states (clk_par 3.4 ns
earlier), and source stepping at the operating point left 325 nodes more than 10 mV from the clock path's own
state, so neither is used. Looser tolerances left the iterations near 4.1 a point.

Open
----

The lane's .ic lines pin only the dividers' slave latches, and gmin stepping picks the master latches. In the
CI run on ae6d718 the lane's clk_par ran whole UI off the clock path's run that times the data source, and at
ff the first word reached the driver about 2 UI later than the enable allows for, with 0 errors. It is not
repaired, because pinning the master latches changes the clock path's run too.

Accuracy of the time step
-------------------------

``make lane-step`` runs the deck of the last ``make lane`` at tt again with the maximum step cut to 2.5 ps,
compares the two far ends at the sampling instants of the compared bits, and rewrites this section. The
change must stay within 4 mV. The run below is the lane at tt on 66d2754 (extracted stage, T lines, 9 ps),
checked by ``romux.step_check``.

=================  ========  ===============  ======================================  ========================  ===============
Maximum step (ps)  Errors    Eye height (mV)  Largest change at the bit centres (mV)  Change of eye height (%)  Transient CPU s
=================  ========  ===============  ======================================  ========================  ===============
9                  0 of 127  354.60           1.28                                    0.21                      516
2.5                0 of 127  355.33           reference                               reference                 1912
=================  ========  ===============  ======================================  ========================  ===============

The same deck at a 12 ps maximum step moved the far end by at most 2.57 mV at the bit centres and the eye by
0.27% (354.37 mV, no errors), with 35.6 time points and 161 iterations a UI against 45.2 and 190 at 9 ps. The
bench has run at 12 ps since cdebaba.
