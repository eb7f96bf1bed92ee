Full-rate stage bench
=====================

The fullrate bench (benches/fullrate.sp) runs the full-rate stage alone with PRBS7 words at the line rate and
at 110% of it, extracted with its wiring capacitance in signoff. Each clock phase is driven by two
sky130_fd_sc_hd__clkinv_16, the data words by sky130_fd_sc_hd__inv_4, and main, mainb, post and postb are
loaded with sky130_fd_sc_hd__inv_2. The line-rate run prints the bit errors on main and post for bits 8 to 55,
the first-rank clock-to-Q, the nor delay and the setup of the lone second-rank flops. The overspeed run prints
its bit errors only.

Sources
-------

The bench's sources are behavioural and have no corners, so ngspice sets no breakpoints on them. Each clock
phase is v = VDD/2 (1 - tanh(k sin(2 pi t / UI)) / tanh(k)), held at its first level until its first peak
at 0.75 UI, with k = 1.0986 / sin(0.8 pi tedge / UI). This gives the same 32 ps from 10 to 90% as the 40 ps
ramps of the earlier pulses at any rate, with the falling crossings of clock_in at whole UI as before. Each
data input is a sum of tanh steps of 32 ps from 10 to 90% at the same instants (n UI plus 0.45 UI), and each
setup input is a clipped-sine square wave with a period of 121/30 UI, held low before its first crossing and
high after its last. tests/test_fullrate_bench.py runs the sources alone at both rates and checks every
crossing within 0.1 ps and every edge time within 1 ps.

An edge time written as {21*ui+tdata} inside a behavioural source is pasted without its braces and
parentheses, so "time - {21*ui+tdata}" becomes time - 21 ui + tdata and the edge moves 0.9 UI early. The
data sources therefore name ui and tdata bare.

The line-rate run uses a maximum step of 12 ps and the overspeed run 20 ps, both with KLU. A mismatch sample
runs the line rate alone, because its row reads only the errors at the line rate.

Run cost
--------

Both runs below are the deck of ``signoff sim signoff/romux.toml fullrate --corner tt`` on the extracted stage,
run by hand with ``set num_threads=1`` and ``rusage all``, at the same time on a machine shared with other
simulations. CPU seconds are ngspice's own analysis time. The earlier bench had pulse clocks, PWL data and
setup sources, the default solver and a maximum step of 20 ps in both runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Time points
     - Iterations
     - Iterations a point
     - Transient CPU s
   * - earlier
     - line rate
     - 2600
     - 11301
     - 4.35
     - 56.2
   * - earlier
     - 110%
     - 2496
     - 10740
     - 4.30
     - 52.2
   * - present
     - line rate
     - 2088
     - 9328
     - 4.47
     - 40.1
   * - present
     - 110%
     - 1251
     - 6607
     - 5.28
     - 29.3

Device evaluation takes three quarters of the transient's CPU or more, and KLU cut the factor and solve time
of the two runs from 20.0 to 8.3 CPU s. Without breakpoints the overspeed run takes half the time points.

At every corner, the same by-hand runs of both benches, each pair at the same time, gave the costs below
for the line-rate and overspeed runs together. Process CPU s include parsing the deck twice and the
measurements.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Time points
     - Iterations
     - Transient CPU s
     - Process CPU s
   * - tt
     - earlier
     - 5096
     - 22,041
     - 108.3
     - 117.9
   * - tt
     - present
     - 3339
     - 15,935
     - 69.3
     - 80.1
   * - ss
     - earlier
     - 5079
     - 20,558
     - 139.5
     - 153.2
   * - ss
     - present
     - 3259
     - 14,494
     - 93.0
     - 107.2
   * - ss_cold
     - earlier
     - 5065
     - 20,971
     - 140.6
     - 158.5
   * - ss_cold
     - present
     - 3245
     - 14,927
     - 94.3
     - 112.2
   * - ff
     - earlier
     - 5232
     - 22,887
     - 134.5
     - 145.2
   * - ff
     - present
     - 3332
     - 16,443
     - 84.6
     - 104.8
   * - ff_cold
     - earlier
     - 5272
     - 25,575
     - 147.3
     - 160.8
   * - ff_cold
     - present
     - 3518
     - 19,916
     - 118.1
     - 128.4

The process CPU fell by 28 to 32% at each corner but ff_cold, whose two runs overlapped only in part. In the
present bench the line-rate run is about 55% of a nominal run, and a mismatch sample runs nothing else.
``signoff sim signoff/romux.toml fullrate --corner ss_cold`` took 507 CPU s for the nominal run and its 10
samples on two cores, and ``signoff sim signoff/fullrate_stage.toml fullrate --corner tt`` took 86.5 CPU s
against 116.4 for the earlier bench, run at the same time. signoff/fullrate_stage.toml runs the same deck at
five corners and again for its layout fault, which at ss_cold took 75.3 CPU s against 112.0.

Step and timing figures
-----------------------

The timing figures set the line-rate run's step. The runs below are the line-rate run alone at tt with the
present sources, by hand as above, with KLU except at 20 ps. The last row has trtol = 1 and a maximum step
of 20 ps, so that the truncation error sets the step, and 1109 of its time points were rejected.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Time points
     - Iterations
     - tcq_first_ps
     - nor_ps
     - setup_ps
   * - 20 ps
     - 1375
     - 7251
     - 100
     - 54
     - 75
   * - 15 ps
     - 1677
     - 8215
     - 102
     - 52
     - 87
   * - 13 ps
     - 1929
     - 8888
     - 101
     - 52
     - 76
   * - 12 ps
     - 2088
     - 9328
     - 101
     - 52
     - 76
   * - 10 ps
     - 2503
     - 10659
     - 101
     - 52
     - 77
   * - trtol = 1
     - 3712
     - 15329
     - 101
     - 52
     - 78

The earlier bench gave 102, 51 and 76 ps. At 20 ps the nor delay moves by 3 ps, and at 15 ps the setup
figure jumps by 11 ps, because one more edge of the setup ramp then fails the 10% clock-to-Q criterion. At
ss_cold the line-rate run gave 152, 74 and 109 ps at 12 ps and 152, 74 and 108 ps at 13 ps, against 150, 73
and 107 ps from the earlier bench. The overspeed run at ss_cold counted 23 errors at 20 ps and 41 at 30 ps,
against 24 from the earlier bench, so it keeps 20 ps.

Figures before and after
------------------------

Each row below is ``signoff sim signoff/romux.toml fullrate --corner CORNER`` on the extracted stage, on
c6193ee (earlier bench) and on the present bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - errors
     - errors_overspeed
     - tcq_first_ps
     - nor_ps
     - setup_ps
   * - tt
     - earlier
     - 0
     - 0
     - 102
     - 51
     - 76
   * - tt
     - present
     - 0
     - 0
     - 101
     - 52
     - 76
   * - ss
     - earlier
     - 0
     - 0
     - 160
     - 61
     - 81
   * - ss
     - present
     - 0
     - 0
     - 162
     - 62
     - 91
   * - ss_cold
     - earlier
     - 0
     - 24
     - 150
     - 73
     - 107
   * - ss_cold
     - present
     - 0
     - 23
     - 152
     - 74
     - 109
   * - ff
     - earlier
     - 0
     - 0
     - 77
     - 42
     - 56
   * - ff
     - present
     - 0
     - 0
     - 77
     - 39
     - 66
   * - ff_cold
     - earlier
     - 0
     - 0
     - 71
     - 45
     - 59
   * - ff_cold
     - present
     - 0
     - 0
     - 70
     - 43
     - 58

The setup figure moves in steps of 3.4 to 10 ps, the offsets of successive edges of the setup ramp, so a
change of a picosecond in one clock-to-Q can move it by a whole step. The changes at ss and ff came from the
earlier bench's 20 ps step. The line-rate run alone with a 5 ps step, by hand on the signoff decks, gave the
figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sources
     - tcq_first_ps
     - nor_ps
     - setup_ps
   * - ss
     - earlier
     - 163
     - 61
     - 90
   * - ss
     - present
     - 163
     - 61
     - 92
   * - ff
     - earlier
     - 77
     - 38
     - 66
   * - ff
     - present
     - 77
     - 39
     - 67

The 10 mismatch samples at ss_cold had no errors at the line rate in either bench. The earlier bench counted
6 to 47 errors at 110% over the samples, which the present bench no longer runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier, range
     - Earlier, sigma
     - Present, range
     - Present, sigma
   * - tcq_first_ps
     - 146 to 157
     - 3.3
     - 147 to 159
     - 3.48
   * - nor_ps
     - 70 to 78
     - 2.33
     - 70 to 77
     - 1.97
   * - setup_ps
     - 105 to 112
     - 2.68
     - 106 to 112
     - 1.94

Sample by sample, the present bench's clock-to-Q is 1 to 2 ps longer, and its nor delay and setup are within
2 ps of the earlier bench's.

The layout fault selector_node_detour, on a patched copy with ``signoff sim signoff/fullrate_stage.toml
fullrate --corner ss_cold``, still gives 1 error at the line rate with either bench (41 at 110%).
