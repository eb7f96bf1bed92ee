Code update attempts
====================

Row code_update_dip holds the differential level at a bit centre within 2% of the band between the settled
levels of the old and new codes, while a pull-up or pull-down code steps across its major carry (31 to 32 and
back) with data running. The first built driver drove each trim code bit through one minimum
driver_inverter, with about 1 pF of static-switch gate on pub5, and the logic drove the pd bits directly,
which dipped the level 7.1% for 11 UI at ss_cold. Two attempts were made, and the second landed.

Attempt 1: code flops on the falling edge of ck
-----------------------------------------------

Design
   A local clock of two driver_inverter stages (m=12) from ck clocked 17 static flops, one a code bit, on
   code_ck and, one inverter later, code_ckb. Each flop output was buffered to its load, scaled from the
   pub5 chain (m=10, 40 and 150 into about 820 fF) down to pub0 (m=1, 3 and 12 into about 66 fF), and the
   pull-down bits through two stages.

Choice of clock
   Single driver runs with one update instant placed the switches against the data as below. The falling
   edge of ck was kept because it moved an update to the data transition at tt.

   =======================  =======  =================================================  ====================
   Clock of the code flops  Corner   Switches at half supply                            Largest dip
   =======================  =======  =================================================  ====================
   ck4, rising edge         ss_cold  0.13 to 0.31 UI after the data transition          2.7%
   ck, rising edge          ss_cold  0.43 UI after the transition                       5.4%
   ck, rising edge          ff_cold  0.65 UI after the transition, past the bit centre  2.3%
   ck, falling edge         tt       0.02 to 0.27 UI before the transition              11.0% over the sweep
   =======================  =======  =================================================  ====================

Result
   At tt the pull-up steps dipped 1.6% and 2.5% and the pull-down steps at most 0.06%, except at the two
   sweep instants next to the capture edge, which dipped 7 to 11% (11.8% at ss_cold). The bench took 546 to
   582 s of ngspice time a corner, and a transient replica sweep took 9.4 minutes at ss_cold inside the lane.
   The change was not landed.

Causes
   code_ckb followed code_ck by one inverter, so an input within about 20 ps of the edge was taken by rising
   and falling bits on different edges, and the side sat at code 0 or 63 for one UI. From 32 to 31 pub5 rose
   late against bits 0 to 4, and both sets of switches were on for about 0.3 UI (2.5% at tt). A trim leg's
   internal node charged the pad for 50 to 60 ps after its switch turned off, so an update must land at a
   data transition. Minimum local clock stages let the pulse at ss_cold shrink until code_ck stopped. Every
   deck that takes static codes had to clock the flops or set them with .ic.

Attempt 2: code register loaded from clk_par, equal code chains
-----------------------------------------------------------------

Design
   The code register (doc/driver.rst) loads 17 latches for one UI after clk_par's falling edge, found by two
   dff cells on ck's rising edge and a nor2, so no arrival phase can split an update. Every pull-up bit
   drives the same three-stage chain and every pull-down bit the same two-stage chain, the lower bits topped
   up with spare inverters. The switches turn between 0.25 UI before a data transition and 0.05 UI after it
   at ss_cold and ff_cold, because the code path tracks the data path.

Result
   Hand runs of the driver deck with all four steps at each of eight instants (32 updates, 272 UI), with the
   corner headers of signoff's runs, gave the figures below. Four updates at one instant gave 1.05, 1.40,
   0.89 and 0.93% at tt, ss, ss_cold and ff, so the arrival instant does not move the figure.

   =======  ===============================  ====================================
   Corner   Largest dip over 32 updates (%)  Smallest level step of an update (%)
   =======  ===============================  ====================================
   tt       1.06                             0.23
   ss       1.39                             0.35
   ss_cold  0.88                             0.18
   ff       0.96                             0.23
   ff_cold  0.74                             0.17
   =======  ===============================  ====================================

Bench cost
   The update run takes a 40 ps maximum step in place of the 20 ps print step, and the level points allow
   300 Newton iterations before source stepping. At tt this cut the update run from 2842 to 2420 time points
   and moved code_update_dip from 1.056 to 1.089% (``signoff sim signoff/romux.toml driver --corner tt``
   before and after, on a loaded machine). A tanh-clipped clock with the 40 ps step moved the dip to 1.223%,
   so the sources keep their breakpoints.

Still open
   The register takes its own tap of ck, and 0.1 UI of skew between it and the data path dipped the level by
   2.8% at ss in the design review's run (C5). Row code_update_skew stands on signoff/pending.
