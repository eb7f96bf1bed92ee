Design failures
===============

Each entry is a failure met while building the blocks, with its cause and the fix that was kept. Figures
come from schematic simulation unless an entry says otherwise.

clock_input
-----------

First CML stage tail in triode
   The tail sat at 0.37 V because a narrow lvt pair needed about 0.89 V of gate drive with body effect.
   The pair was widened to 32 um and the tail units to 12 um.

CML load 375 ohm instead of 500 ohm
   The poly length was sized without the 115 ohm of the contact heads. The length went from 2.03 to
   3.13 um.

Converter stuck near one rail
   The cross-coupled pair on the first inverters of cml_to_cmos was as strong as the self-biased
   inverters, so the first stage swung only 0.02 to 0.73 V. A weak pair now sits on the second-stage
   outputs.

Runt pulses and 42% duty in the first nanosecond
   A 20 kohm bias resistor in cml_to_cmos settled in 1.5 ns from the operating point. 5 kohm settles in
   about 0.55 ns.

CML swing 572 mVppd at ff
   Stage gain was only about 1.7 at high overdrive. The pair is now 32 um wide with a 1.2 mA tail and
   0.6 V of swing per side.

Converter duty 56 to 58% at ss_cold
   The first inverter was too weak near its trip point. It is now a 2/6 inverter with a 128 fF MIM on
   the trip node and 100 fF of coupling.

Gated clock duty of 60% on ck and 72% on ckb at ss_cold
   ck went through a NAND and ckb through a NOR, and the NOR's stacked PMOS is slow when cold. ck and ckb
   now have identical gated paths, each with its own stop device and a matching dummy.

Enable stuck high
   The second enable latch read an internal slave node of the synchroniser flop and corrupted it by
   charge sharing. The latch is now fed through its own inverter.

Slow enable at ss_cold
   The enable latch drove the large stop devices directly and stalled at 0.4 V through a whole clock
   phase, which left a 140 ps runt on ckb. Gating now happens at small devices followed by a
   three-inverter taper.

Inverted clock phase
   The converter's outputs were swapped, so ck followed clk_n. ck now follows clk_p.

Channel
-------

Ladder too slow at 1.5 mm cells
   About 7300 elements at 1 ps steps cost 591 CPU s per 100 ns. The ladder now uses 4 mm LC cells with
   the loss lumped every 12 mm, which costs 137 CPU s per 100 ns on the channel's own bench.

Reflection stop band from periodic loss lumps
   Rotating one branch type per lump, putting dielectric branches on every second lump, or spacing the
   lumps 15 to 16 mm apart repeats a pattern every 30 to 60 mm and puts a stop band between 1.25 and
   5 GHz (1.2 to 2.9 dB of error). The lumps stay 12 mm apart with every branch in each.

Skin fit wrong at low frequency
   A fit to Ks (1 + j) sqrt(f) has no DC limit and was 0.6 dB off at 10 MHz. The conductor impedance is
   now sqrt(Rdc^2 + 2j Ks^2 f / 1 GHz), fitted with the error weighted in ohms.

Dielectric branch lost in the fit
   A single-start least-squares fit left one Debye pole at zero weight. The fit now starts from several
   fixed points and keeps the best, so the netlist is the same on every run.

mux16to4
--------

First group late
   With all sixteen inputs in flops, the first group of a word waited for clk_par, the storage clock and a
   256 ps clock-to-output, which left d[3] and d[2] only 138 ps of setup at tt. data[15:8] are now held in
   latches that close on the same clk_par edge and are read only while they hold, so the first group
   selects stable data.

NMOS-only selector slow to rise
   An NMOS pass device with body effect passes a high only to about one threshold below its gate, which
   followed the slow NOR output, and the shared node lagged the select by 150 ps. The selectors use
   transmission gates, with the complements from NAND gates.

NOR stack node charged on every switch
   The switching input sat on the outer PMOS of the NOR. It now drives the device next to the output.

Divider outputs skewed
   The shared flop's qb is an inverter after q, and with four gate loads it lagged by 60 to 130 ps, so
   the late half of each select fought the next one. The divider uses its own flop whose q and qb each come
   one inverter from the two sides of the slave.

fullrate_stage
--------------

NMOS-only selector left mid-level highs
   The shared node of the selector reached only 0.92 V at ss and 0.86 V at ss_cold, and main sat at mid
   level (22 errors at ss). Transmission gates with local select inverters replaced it, and the shared
   node drives the retime flop directly.

PMOS pass device too weak
   With 0.84 um PMOS pass devices the shared node crept up for 200 ps at ss_cold and 0-to-1 bits failed.
   The PMOS pass devices are 2.1 um. The shared node carries about 10.5 fF, of which about 4 fF is pass-device
   junction.

Divider ran with a period of five at ss_cold
   The inverter after q of the counter also drove two first-rank flops and took 250 ps to rise, so the
   counter missed an edge. It now feeds only the counter loop.

Select held for two UI at overspeed
   The inverter after the counter's q was too slow into the first-rank flops at ss. The flops of the
   inverted phases now capture the counter outputs directly through an inverting flop.

main and mainb skewed
   A retime flop whose qb is an inverter after q gave 63 to 86 ps of skew and a late main at ss_cold. The
   retime flops take each output from its own slave node, with a weak cross-coupled pair between them.

driver
------

Trim legs inside every unit
   The smallest trim legs needed about 400 kohm of poly in each of the 80 units, which added about 1 pF per
   pad through the resistor's substrate capacitance. Each slice now has one trim cell of six binary legs
   sized to that slice.

Slow tail with shared data switches
   Split pull-up and pull-down resistors behind shared data switches left the switch node of the idle side
   floating, and it slewed the full swing through the legs, which gave an 80 ps tail. The units are plain
   SST legs again.

Slow pull-down gate
   The pull-down gate crept to the rail and left a 1% tail. The final inverter of the pull-down gate has a
   wider PMOS.

De-emphasis read from unsettled levels
   A transient bench that read the transition bit at its centre reported -0.05 dB at code 0, and at ss and
   ss_cold it ran for tens of minutes per corner. The bench now takes the settled levels of the two driver
   states (transition and repeated bit) from operating points at every code.

Operating point stuck at ff_cold
   At ff_cold the operating point of some codes did not converge, because nodes of the trim legs float
   when their code bits are off. The bench adds 1 Tohm from every node to ground (rshunt), which is
   negligible against the 50 ohm levels that the bench reads.

Lane stops at ff (open)
   At ff the lane stops at its first time steps with "timestep too small" on the head node of an SST
   unit's poly resistor, and the driver alone at ff does the same with its inputs static. The driver alone
   runs at ff once the diode from pad to vdd (diode_pd2nw_05v5) is taken out of pad_esd, and runs at tt
   with it. The model's behaviour at the fast, hot corner is not understood yet, so the diode is kept, and
   the lane rows at ff stand on the pending list.

Bench receiver
--------------

Phase pulled onto an edge by two wrong bits
   Choosing the phase by the largest inner eye alone let two wrong bits move it onto an edge, and 62
   errors were reported instead of 2. The phase with the fewest errors is chosen first, then the largest
   eye among those.

Link model
----------

Model eye above the transistors' with edges from kit inverters
   With main and post driven by kit inverters, the model's eye on the lane's own bits was 17.7% above the
   transistor lane at ss_cold. The retime flop's mainb comes 25 to 43 ps after main (tt to ss), so the
   lane's falling far-end crossings come 26 ps after its rising ones at tt. The edge run now drives the
   driver through the retime flops, and the model takes rising and falling edges separately.

Levels from separate operating points at ff_cold
   Every operating point of the driver needed dynamic gmin stepping at ff_cold, about 4 s each and 270 s
   for the 64 levels, even from the previous point of a DC sweep. The predriver alone does the same, and
   converges directly when its subcircuit is merely defined a second time, so it is a matter of matrix
   conditioning. The levels now come from one transient that holds each state, 18 CPU s at ff_cold.

Code 16 read before it settled
   At ss the change from code 15 to 16, which moves every movable slice, had not settled at the end of a
   1.5 ns hold, and the level still moved by 6.8 mV in its last 0.3 ns. Each state is now held 3 ns, and a
   level that moves by more than 0.5 mV in the last 0.5 ns fails the run.

Edge run started from the flops' arbitrary state
   The retime flops' operating point at the start can hold either level. With the first event at 3 UI the
   pads were still moving at ss_cold, and with it at 6 UI they were still moving under the one-unit
   predriver fault, so the run failed instead of reporting a slow edge. The first event now comes one
   whole window (10 UI) after the clock's first edge.

Pulse tail folded into the period
   With a 128-UI period the first frequency bin (19.4 MHz) was 5% below the DC transfer of the channel,
   whose skin-effect tail had not decayed, so long runs of PRBS31 were off by several millivolts. The
   period is 512 UI and the DC bin is taken from the channel at 1 kHz.
