Full-rate stage bench
=====================

The fullrate bench (``benches/fullrate.sp``) runs the full-rate stage alone with PRBS7 words at the line rate
and at 110% of it. Each clock phase is driven by two sky130_fd_sc_hd__clkinv_16, the data words by
sky130_fd_sc_hd__inv_4, and main, mainb, post and postb are loaded with sky130_fd_sc_hd__inv_2. The
line-rate run prints the bit errors on main and post over bits 8 to 55, the first-rank clock-to-Q, the NOR
delay and the setup of the lone second-rank flops. The overspeed run prints its errors only, and a
local-mismatch sample runs the line rate alone, because its row reads nothing else.

Sources
-------

The sources are behavioural, so ngspice sets no breakpoints on them. Each clock phase is a clipped sine,
v = VDD/2 (1 - tanh(k sin(2 pi t / UI)) / tanh(k)) with k = 1.0986 / sin(0.8 pi tedge / UI), which keeps
32 ps from 10 to 90% at any rate. Data inputs are sums of tanh steps at n UI plus 0.45 UI, and setup inputs
are clipped-sine square waves with a period of 121/30 UI. ``tests/test_fullrate_bench.py`` runs the sources
alone at both rates and checks every crossing within 0.1 ps. Note that ngspice pastes a brace expression such
as {21*ui+tdata} into a behavioural source without parentheses, which moved the data edges 0.9 UI early, so
the sources name ui and tdata bare.

The line-rate run takes a 12 ps maximum step and the overspeed run 20 ps, both with KLU. The timing figures
set the step, because setup_ps moves in steps of 3.4 to 10 ps of the setup ramp. At tt the line-rate run
gave 101, 52 and 76 ps at 12 ps and at 10 ps, while 15 ps moved setup_ps by 11 ps. At ss_cold the overspeed
run counted 23 errors at 20 ps and 41 at 30 ps. These are hand runs of the deck of ``signoff sim
signoff/romux.toml fullrate --corner tt`` on the extracted stage, on the commit of the present sources
(952b444).

Figures
-------

=======  =======================  ==================================================
Corner   Errors at the line rate  First-rank clock-to-Q, NOR, second-rank setup (ps)
=======  =======================  ==================================================
tt       0                        101, 52, 76
ss       0                        162, 62, 91
ss_cold  0                        152, 74, 109
ff       0                        77, 39, 66
ff_cold  0                        70, 43, 58
=======  =======================  ==================================================

These are the fullrate bench in the slice's configuration of the CI run on 81f73f5, on the extracted stage.
The stage's own configuration, whose bench flops are drawn as well, runs the same deck. Over 10
local-mismatch samples at ss_cold the line rate had no error, with a first-rank clock-to-Q of 147 to 159 ps
(sigma 3.48 ps), and the earlier bench had counted 6 to 47 errors at 110% over the samples.

Run cost
--------

Against the earlier bench (pulse clocks, PWL data, the default solver and a 20 ps step in both runs), the
present one took 28 to 32% less process CPU at each corner in hand runs made two at a time (80.1 against
117.9 CPU s at tt). KLU cut the factor and solve time of the two runs at tt from 20.0 to 8.3 CPU s, and the
overspeed run without breakpoints takes half the time points. Device evaluation is three quarters of the
transient's CPU or more.

Open
----

The errors at 110% are a stretch row, and the recorded overspeed sweep (doc/overspeed.rst) gives them for
the extracted stage. Row fullrate_margin needs errors at 115% at ss and ss_cold, which the bench
does not print yet (signoff/pending).
