Code update attempts
====================

Row code_update_dip limits the differential level at a bit centre to within 2% of the band between the
settled levels of the old and new codes, while a pull-up or pull-down code steps across its major carry
(31 to 32 and back) with data running and the update's instant swept across a UI in steps of 1/8 UI. The
first built driver drove each trim code bit through one minimum driver_inverter (pub5 carries about 1 pF of
static-switch gate), and the logic drove the pd bits directly. This page records the two attempts at the
repair. The second one landed.

Attempt 1: code flops on the falling edge of ck
-----------------------------------------------

Design
   The driver gained a clock pin (clk, from ck). A local clock of two driver_inverter stages (m=12 each,
   about 26 fF on clk) drove code_ck and, one inverter later, code_ckb, which clocked 17 static flops
   (the stage's own flop cell), one for each pull-up, pull-down and de-emphasis bit. Each flop output was
   buffered to its load: the pull-up bits through three stages scaled from the pub5 chain (m=10, 40 and
   150 for about 820 fF) down to pub0 (m=1, 3 and 12 for about 66 fF), the pull-down bits through two
   stages (m=9 and 30 down to m=2 and 7), and the de-emphasis selects through two. trim_*, sst_unit and
   predriver were left as they are, so impedance_cal's replicas stayed the driver's own slices.

Choice of clock
   Single runs of the driver deck with one update instant, on the schematic, placed the switch
   transitions against the data as below. The falling edge of ck was kept because it moves an update to
   the data transition at tt.

   .. list-table::
      :header-rows: 1

      * - Clock of the code flops
        - Corner
        - Switches at half supply
        - Largest dip
      * - ck4, rising edge, three-stage local clock
        - ss_cold
        - 0.13 to 0.31 UI after the data transition
        - 2.7%
      * - ck, rising edge
        - ss_cold
        - 0.43 UI after the transition, 0.07 UI before the bit centre
        - 5.4%
      * - ck, rising edge
        - ff_cold
        - 0.65 UI after the transition, 0.15 UI past the bit centre
        - 2.3%
      * - ck, falling edge
        - tt
        - 0.02 to 0.27 UI before the transition
        - 11.0% over the sweep

Result
   At tt, with the update's instant swept over the UI, the pull-up steps dipped 1.6% (31 to 32) and 2.5%
   (32 to 31), and the pull-down steps at most 0.06%, except at the two sweep instants next to the capture
   edge, which dipped 7 to 11% (11.0% at worst, 11.8% at ss_cold). The deck's de-emphasis figures were
   not produced after the level run was changed to clock the flops, the bench took 546 to 582 s of
   ngspice time a corner against about 200 s aimed for, and the replica sweep of the zcal bench, run as
   one transient a temperature so that the flops take each code, took 9.4 minutes at ss_cold inside the
   lane. The change was not landed.

Causes found
   - code_ckb follows code_ck by one inverter. An input that changes within about 20 ps of the edge is
     taken by a rising bit and a falling bit on different edges, and for one UI the side sits at code 0
     or 63. Every flop in the bundle must see one clock phase, or the bundle must load only when two
     successive samples of it agree.
   - From 32 to 31 the pub5 stage rises late against the falling bits 0 to 4, and both sets of switches
     are on for about 0.3 UI (2.5% at tt). The last pub5 stage needs a faster rising edge.
   - A trim leg's internal node keeps charging the pad for 50 to 60 ps at ss_cold after its switch turns
     off, so the level stays 4 to 5% off after the gates have settled. An update must land at a data
     transition, not after it.
   - Minimum local clock stages driven by a kit inverter with a 40% duty cycle shrank the 2.488 GHz pulse
     at ss_cold until code_ck stopped. Stages with a fan-out of 3 to 5 held it.
   - With the clock stopped an operating point leaves every code flop in an arbitrary state, so every deck
     that takes static codes (the level run, the replica sweep, the idle decks) must clock the flops or
     set them with .ic, and a transient replica sweep at 1e-5 relative tolerance was too slow for the
     lane's block runs.

Attempt 2: code register loaded from clk_par, equal code chains
-----------------------------------------------------------------

Design
   A code register (spice/code_register.spice) sits between the logic's code bundle and the driver. The
   logic launches the bundle on a rising edge of clk_par, so the register waits for the falling edge: two
   dff cells sample clk_par on a local copy of ck's rising edge, a nor2 finds the falling edge, and a third
   dff makes a load clock that is high for exactly one UI. During it, 17 mux_latch cells take the codes,
   which have been still for half a clk_par period, so no arrival phase can split an update. The local
   clock is taken from both ck and ckb (one m=1 inverter on each), so its duty cycle follows ck's. In the
   driver every pull-up bit drives the same three-stage chain (m=10, 40 and 150) and every pull-down bit
   the same two-stage chain (m=9 and 30), and the lower bits' switches are topped up with spare inverters
   to the bit-5 load, so the bits of an update switch together. Loaded on ck's rising edge, the switches
   turn between 0.25 UI before a data transition and 0.05 UI after it (pull-down bits 0.23 and 0.12 UI
   before, pull-up bits 0.03 UI before to 0.03 UI after at ss_cold and ff_cold, taken from the deck's
   waveforms), because the code path tracks the data path.

Result
   The driver bench steps the pull-up code 31 to 32 and back and the pull-down code 32 to 31 and back with
   data running, one update a clk_par period, and places the eight updates at every eighth of a UI against
   ck. The bench drives clk_par at 8 UI a period, against 16 UI in the slice, to halve the run. Runs of the
   same deck with all four steps at each of the eight instants (32 updates, 272 UI), made by hand with the
   corner headers of signoff's runs, gave the figures below. The driver bench's own figures are in the
   datasheet.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Largest dip over 32 updates (%)
        - Smallest level step of an update (%)
      * - tt
        - 1.06
        - 0.23
      * - ss
        - 1.39
        - 0.35
      * - ss_cold
        - 0.88
        - 0.18
      * - ff
        - 0.96
        - 0.23
      * - ff_cold
        - 0.74
        - 0.17

   Four updates at one instant gave 1.05, 1.40, 0.89 and 0.93% at tt, ss, ss_cold and ff, so the
   instant of arrival does not move the figure. ``signoff sim signoff/romux.toml driver --corner tt`` with
   16 updates gave 1.0551%.

Bench cost
----------

The update run takes a maximum step of 40 ps, in place of the 20 ps that the print step sets, and the
level points allow 300 Newton iterations before source stepping, in place of 100. The update sweep, its
eight instants and its 1/8 UI steps are unchanged. Most of the update run's time points are set by the
breakpoints of the clock and data sources and by the circuit's own switching, so the longer step removes
only a seventh of them. The table gives runs of ``signoff sim signoff/romux.toml driver --corner X`` on
the schematic before and after the change, started side by side on a loaded machine, so the CPU seconds
are inflated and only their ratio and the iteration counts compare.

.. list-table::
   :header-rows: 1

   * - Corner
     - Update run time points
     - Newton iterations, update run and level points
     - CPU s
     - code_update_dip (%)
   * - tt, before
     - 2842
     - 12666 and 4587
     - 217
     - 1.056
   * - tt, after
     - 2420
     - 11235 and 3007
     - 189
     - 1.089
   * - ss_cold, before
     - 2822
     - 12039 and 2519
     - 157
     - 0.868
   * - ss_cold, after
     - 2136
     - 10113 and 2719
     - 142
     - 0.887

The de-emphasis figures moved by less than 0.001 dB at both corners. Other cuts were tried at tt and left
out. A smooth tanh-clipped clock without breakpoints, with every source moved so that ck's edges keep
their place, took 15% fewer iterations at the 20 ps step (dip 1.049%), but with the 40 ps step as well it
moved the dip to 1.223%. Device bypass saved a tenth of the update run's time, trtol of 100 changed
nothing, and a dc sweep of the code, whose points start from the one before, took 8665 iterations for the
level points against 4540 as separate operating points.
