Code update attempts
====================

Row code_update_dip limits the differential level at a bit centre to within 2% of the band between the
settled levels of the old and new codes, while a pull-up or pull-down code steps across its major carry
(31 to 32 and back) with data running and the update's instant swept across a UI in steps of 1/8 UI. The
landed driver still drives each trim code bit through one minimum driver_inverter (pub5 carries about
1 pF of static-switch gate), and the logic drives the pd bits directly, so the row is not measured yet and
stands on the pending list. This page records the attempts at the repair. None has landed.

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
