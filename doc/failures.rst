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

Clock path failed at 100 mVppd at ss_cold
   With 100 mVppd at the pads the two CML stages still gave 906 mVppd, so the chain was not where the path
   failed. The converter's AC-coupled first inverter saw only 0.53 to 0.94 V about its 0.74 V trip point
   and swung its output from 0.04 to 1.23 V, and the next inverter sliced that slow, lopsided wave, so ck's
   duty followed the input swing (58.6% with 60 fF loads, 64% in the review's run). A third cml_stage now
   keeps the converter's input saturated (1119 to 1281 mVppd at every corner).

Duty of 44.6% with a saturated converter input at ss_cold
   Each half of a saturated CML output is high for 52.6 to 54.8% of a cycle about its own mean, and each
   inverter of the converter and the gate (lvt NMOS against standard PMOS) moved the duty by up to 8%, by
   different amounts at ss and ss_cold. The replica PMOS of cml_to_cmos is now 8 um against the signal
   inverters' 6 um, which sets the AC-coupled inputs 8 to 24 mV above the trip point and gives 47.5 to
   53.5% over the corners. A regular-Vt NMOS converter gave 38.7% at ss_cold.

Runt on ckb at a source amplitude step
   A deck that stepped the source from 100 to 800 mVppd within one run gave a 106 ps ckb pulse at the
   step (2 gate errors at ss_cold), because the path's delay changes within one cycle. Each swing now runs
   from its own operating point.

Dead clock at the cold corners with the code register's clock pins
   With the code register's clock input drawn as one inverter on each of ck and ckb, the clock deck's
   operating point failed at ss_cold and ff_cold (gmin and source stepping both failed), and ngspice's
   transient fallback left the CML chain at 70 to 76 mVppd with no duty printed. The same happened with kit
   inverters, because at the operating point ck sits at an inverter's trip point. The deck now loads each
   phase with the pins' capacitance (5 fF), which gives 47.45% at ss_cold and 47.83% at ff_cold.

Crossings interpolated one point late
   The clock_input deck interpolated each ck and ckb crossing over the pair of points after it, which its
   3 ps step hid. At a 10 ps step a crossing in the last step indexed past the end of the vector and the
   test's stand-in counted a gate error. The index now points at the crossing's own pair.

Clipped-sine clock moved the high-swing duty
   A tanh-clipped sine matched to the 60 ps ramp's slope saved about 17% of the deck's iterations but moved
   the duty cycle at 800 mVppd by 0.38 points at ss_cold (0.08 at tt). The deck keeps the PWL ramp.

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

Ladder phase lag against the line
   With 4 mm LC cells the ladder's magnitude stayed within 0.2 dB of the scikit-rf line to 2.5 GHz, but its
   phase lagged by 20 degrees at 2.5 GHz, which smeared the lane's edges. The link model, which uses the
   line, then read the far-end eye 7.3% (tt) to 13.9% (ss_cold) above the transistor lane, close to the
   15% of model_agreement. The cells are now 2 mm with the loss still lumped every 12 mm, which leaves
   5 degrees of lag at 2.5 GHz and 0.44 dB of magnitude error to 5 GHz, brings the agreement to 3.3% at tt
   and 9.7% at ss_cold, and costs the lane about 10% more CPU time.

Coarser ladder inside its bounds moved the eye
   Cells of 4 mm with the loss every third cell held the ladder within 0.197 dB of the scikit-rf line to
   2.5 GHz and 0.69 dB to 5 GHz, with a quarter fewer unknowns, but its pulse was 3.5% of the cursor off
   the line (1.2% with 2 mm cells) and the lane's eye at tt fell by 13.5 mV. The ladder stays at 2 mm,
   because the frequency bounds alone do not show the pulse error.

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

Counter failed first at overspeed
   At ss_cold the stage was error-free only to 110% of the line rate, and at 115% ck4 ran with a period of
   five UI, because count_a carried five first-rank inputs and the ck4 buffers inside the counter's loop.
   Inverter taps on the counter outputs moved the failure to the first rank instead: a tap's rising edge
   took up to 150 ps into two flop inputs at ss_cold, and a tap on the dff's qb was two gates late. Four
   shadow flops, copies of the two counter flops in both phases, now carry the first rank and the ck4
   buffers, so each counter node drives one more flop input and the first rank takes the count with no gate
   in between (``make overspeed``, schematic).

Isolated ones lost on the shared node at 125%
   With the counter mended, single ones failed at 125% at ss_cold, because the data flop's q sagged from
   1.71 to 1.37 V when its pass gate opened onto the shared node and the node crossed half supply only
   280 ps after the ck edge. The data flops are output flops, whose larger master and slave stages hold
   the node up.

Retime pair at its limit
   main to post, one output flop into the next, needed about 320 ps at ss_cold. The q and qb inverters had
   been sized (5.04 um pull-up) for 35 fF each and weighed on the slave node, while main and post drive
   about 15 fF. They are now 2.52 and 1.26 um, and the retime flops are clocked one inverter late (from
   ckb), which centres the capture on the shared node's slow rise. main then changes up to 215 ps after
   the ck edge at 125%, so the fullrate bench reads main and post at 0.9 UI into each bit instead of 0.75.

Bench data edges 0.9 UI early
   In a behavioural source, ngspice pastes a brace expression such as {21*ui+tdata} without parentheses,
   so time - {21*ui+tdata} became time - 21 ui + tdata, and the smooth data sources switched 0.9 UI
   early. A run of the sources alone showed it. The expressions now name ui and tdata bare, and
   tests/test_fullrate_bench.py checks every crossing.

Bench timing figures off by a whole step at a 20 ps step
   Without the sources' breakpoints a 20 ps maximum step moved nor_ps by 3 ps at tt, and 15 ps moved
   setup_ps by 11 ps, because setup_ps moves in steps of 3.4 to 10 ps of the setup ramp. The old bench's
   breakpoint restarts had hidden the same error at tt and ss_cold, while at ss and ff its 20 ps step put
   setup_ps 10 ps off. The line-rate run takes a 12 ps step, within 1 ps of 5 ps runs with either set of
   sources. The 110% run stays at 20 ps, because 30 ps changed its error count at ss_cold from 23 to 41.

fullrate_stage layout
---------------------

ck and ckb at minimum spacing
   The first floorplan ran ck and ckb on neighbouring met3 tracks along two 66 um rows, with the count
   nets on the next tracks. ck carried 75 fF, 27 fF of it to ckb, and count_a 26 fF, and the first-rank
   clock-to-Q rose from 87 to 158 ps at tt (extracted). ckb now runs at its pins' height and ck on a track
   of its own 2.4 um below it in every clocked row, and their spines are 4.1 um apart.

Met3 stub under the minimum area
   A net whose two pins fell in one column got a 0.34 um met3 square (met3.6). Pins in one column are now
   joined on met2 alone, and every met3 segment is at least 0.74 um long.

Counter routing costs the overspeed margin
   On the five-row drawing the fullrate bench counts no errors at the line rate at every corner, but it holds
   only to 110% at ss and 105% at ss_cold (``signoff sim signoff/fullrate_stage.toml fullrate``, extracted
   layout), and to 105% at both once the bench's loads became kit inverters (``make overspeed``). At 110%
   at ss_cold the counter divides by five. count_b falls 163 ps after ck, count_bb crosses half supply
   100 ps later, and count_a then takes the count one edge late. A first drawing with the counter
   complement at the end of the counter row and shadow_an four columns away carried 4.2 fF of routing on
   count_b, 3.4 on count_bb, 2.3 on count_a and 1.8 on count_ab. In a scratch copy of its extracted deck with
   every net's capacitance scaled down to the leaves' own, the bench was clean at 115% at ss_cold. Restoring
   the counter's routing alone gave 38 errors there, restoring half of it gave none, and the retime clocks
   together with main and the data nets gave 29. The counter complement now sits between the counter flops
   and every shadow hangs on a straight drop from the counter pin it copies, which brought count_b to 1.8 fF,
   count_a to 1.5, count_bb to 3.0 and count_ab to 1.2, and ss to 110% clean with 21 errors at 115% (41
   before). ss_cold did not move. On this drawing at 115% at ss_cold, scaling the counter's routing out of
   the deck leaves 41 errors, the clock pair's 35 and both 33, so the shortfall is shared by the counter, the
   clock pair and the output block. Not mended yet (doc/overspeed_attempts.rst), and the shortfall
   stands on the pending list.

fullrate_stage layout, gate cells
---------------------------------

Figures in this section are wiring capacitance from Magic's extraction of the drawn cell (capacitance
only), read from `signoff extract` on a configuration of kind analog that names the cell.

Selector output strap over the pfets
   The first selector4 drew the two pass pairs 3.7 um apart with the inner select inverters between them,
   and joined their output diffusions with met1 above the pfets. The output y carried 2.30 fF of wiring,
   and 2.17 fF once the data strips were stepped away from it, against the 2 fF that the schematic
   assumes. The pass pairs now sit side by side and the two inner select inverters sit at the cell ends,
   reached by met1 under the nfets and over the pfets, so the strap is 1.8 um long and y carries 1.77 fF.

Poly contacts too close to p+ diffusion
   The far select gates of selector4 were contacted 0.17 um above the substrate tap and 0.19 um above the
   pass pfets, where a poly contact needs 0.235 um from p+ diffusion (licon.9 with psdm.5a). The nfets
   were raised by 0.05 um and both contacts now keep 0.235 um.

Short drain at a width step
   In output_flop the master node is shared between a 0.84 um and a 0.42 um device, so its wide part had
   to stop 0.075 um short of the narrow gate and left a 0.235 um drain beside the wide gate, under the
   0.25 um minimum (poly.7). The narrow gate was moved 0.015 um outwards.

Notches beside the bridge contacts
   The poly bridges that join the two fingers of each output inverter were narrower than the contact pads
   on them, which left notches under the 0.21 um poly spacing (poly.2). The bridges are drawn at the full
   pad height.

Procedure returned to the placed leaf
   Magic's `cellname list self` names the selected instance's cell while anything is selected, so a cell
   procedure called just after `getcell` loaded the leaf instead of the top when it finished. The
   procedures now clear the selection and record `cellname list window` before drawing.

Drawn retime flops slow at overspeed
   With the extracted output_flop in the fullrate bench, the stage was error-free only up to 100% of the
   line rate at ss_cold, against 130% on the schematic, and the loss was in the two retime flops. The cause
   is the wiring of slave (2.05 fF) and slaveb (2.28 fF), mostly li1 strips and gate poly across the 1.9 um
   between the nfets and pfets, because the stage is error-free at 110% without it and still fails a bit
   with half of it. The extracted devices alone are 9% faster than the schematic (no nrd and nrs, and shared
   drains). The retime clock inverters are now three wide and clock_gate's output stage twice as strong,
   and the drawn stage's remaining overspeed shortfall is recorded in doc/overspeed_attempts.rst.

Flop layouts
------------

Every device drawn at twice its size
   The first flop layout passed DRC but LVS found every transistor at W 1.68 and L 0.30 against 0.84 and
   0.15, because Magic's ``box values`` reads plain numbers in lambda (0.01 um) and the script had scaled
   microns to the 5 nm internal grid. Coordinates now go to Magic with the ``um`` suffix.

The kit's SRAM dff written in place of the flop
   Magic's sky130A search path holds the SRAM macros' own ``dff``, whose GDS reference points into the SRAM
   macro, so ``load dff`` read that cell and GDS output copied its shapes (missing ports, tap area
   errors). The cell is now created in memory before it is loaded, its GDS reference properties are
   dropped, and its paint is cleared with ``erase *``, because ``select area`` and ``delete`` left some of
   it behind.

Drawn flops too slow for the divider at ss and ss_cold
   With the pfets hung from the vdd rail, master, masterb, slave and q carried 1.8 to 2.5 fF of wiring,
   and the fullrate bench, run by ``signoff sim`` with only the flop cells extracted and the rest of the
   stage on the schematic, missed 31 bits at ss_cold. The pfets now sit on the routing channel and the
   straps are 0.14 um wide between vias, which brought that wiring down to 1.4 to 1.8 fF. With the
   stage's present netlist, whose shadow counter flops stand between the counter and the first rank, the
   same run is error-free at the line rate at ss and ss_cold.

Drawn flops too slow for the overspeed rows at ss and ss_cold
   With flop and dff extracted and the rest of the stage on the schematic, the fullrate bench is error-free
   at the line rate, but it misses 34 bits at 115% of the line rate at ss and 38 bits at 110% at ss_cold,
   where the schematic is error-free to 125%. The first-rank clock-to-q at ss is 185 ps against 134 ps. The
   junctions are not the cause, because every drawn device keeps the schematic's W, L and nf, and the shared
   diffusions leave master, masterb and slave with less drain area and perimeter than the formula of the
   kit's symbols. Only q had more (0.49 and 0.98 um2 against 0.37 and 0.73), until its contact was moved
   against the gate. The cause is wiring of 1.5 to 1.9 fF on each of master, masterb, slave, q, ck and ckb,
   which comes from the gate columns and straps that cross the 2.6 um channel between the nfet and pfet
   rows, as field poly over the substrate and as coupling to each other. In a scratch bench at ss with one
   extracted flop among twenty on the clocks, the wiring on ck and ckb alone slows the clock edge from 33 to
   55 ps (20 to 80%) and adds 21 ps to the slow clock-to-q, the wiring of the other nodes adds 17 ps, and
   both together add 38 ps, while the drawn junctions alone are 8 ps faster than the schematic's. This
   failure is open, because cutting that wiring needs a new drawing of the cell with a shorter channel and
   fewer columns across it (doc/overspeed_attempts.rst).

li1 notch where the d strap steps aside
   The d strap steps left past the clock riser of the first gate column, and the two rectangles
   overlapped by only 0.10 um in y, which left a stub under the 0.17 um li1 width in both DRC decks. The
   overlap is now 0.175 um.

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

Lane stops at ff
   At ff the lane stopped in its first time steps with "timestep too small" on the head node of an SST
   unit's poly resistor, and the driver alone did the same with static inputs. The plain kit diodes in
   pad_esd (diode_pd2nw_05v5, diode_pw2nd_05v5) carry an internal series resistance of picoohms, which puts
   a conductance of about 1e11 S inside the pad node, so a pad held only by leakage while the driver is at
   high impedance had an operating point of numerical noise (2.18 V at ff against a 1.89 V supply). pad_esd
   now uses the kit's ESD variants (diode_pd2nw_05v5_esd, diode_pw2nd_05v5_esd), which call the same
   junction with no internal resistance and 1.11 ohm in series, with the drawn area divided by 1.54 so that
   the junction and its capacitance stay the same. The lane now runs at ff, and at tt it costs 3.0 CPU s a
   UI instead of 10.3.

Code update split at the capture edge
   A first repair retimed the 17 code bits in static flops on the falling edge of ck and buffered each to
   its switches. The flops' two clock phases were one inverter apart, so an update arriving within about
   20 ps of the edge was taken by rising and falling bits on different edges, and for one UI a side sat at
   code 0 or 63 (7 to 11% at tt). pub5's late rising edge also overlapped the falling bits 0 to 4 by about
   0.3 UI (2.5% at tt). The code register now loads its latches only once the codes are still, on a load
   clock taken from clk_par's falling edge, so no arrival phase can split an update.

Load clock too short to load the codes
   The first code register gated a local copy of ck with a NOR. Two minimum inverters from ck gave a local
   clock whose low phase was about 100 ps at ss_cold, so the gated pulse reached 0.7 to 0.8 V at the flop
   clocks and no code was ever taken at tt and ss_cold. The load clock is now the output of a flop, high
   for exactly one UI, and the local clock is taken from both ck and ckb.

Code bits switching 0.4 UI apart
   With each bit's buffer chain scaled to its own load, the flop outputs saw first stages from m=1 to
   m=10 and the bits of one update switched up to 0.38 UI apart at tt, so a pull-down step dipped 7.3%.
   Every bit of a code now drives the same chain into the same load, the lower bits' switches topped up with
   spare inverters, and the bits of an update switch within 25 ps of each other at ss_cold and ff_cold.

Code updates at the bit centres
   Loaded on the falling edge of ck, the switches of an update turned within 50 ps of a bit centre at
   every corner (tt, ss_cold and ff_cold alike, because the code path tracks the data path), which dipped
   the level 1.1 to 1.9%. The load clock now follows the rising edge of ck, which puts the switches at most
   0.25 UI before a data transition at ss_cold and ff_cold.

impedance_cal
-------------

Comparator decided by its own kickback
   Without input capacitors the pair's gate charge pulled the 1.3 kohm input down by 160 mV at every
   clock edge, far more than the input difference. Each comparator input now carries 1 pF of MIM, equal
   on both sides, because a scratch bench with 1 pF more on one input alone showed 5 to 7 mV of offset.

Latch undecided at ss_cold
   With a regular-vt NMOS cross pair both outputs sat at 0.67 V for 5 ns at ss_cold, where that pair
   barely turns on, and cmp_out was still at 0.69 V 6 ns after the edge in 10 of 30 mismatch samples. The
   NMOS cross pair is nfet_01v8_lvt, and the comparator bench reads the decision 10 ns after the edge.

Select slow at ss_cold
   A select of 1 um NMOS and 2 um PMOS measured 14 kohm at vdd/2 at ss_cold, where both devices are near
   threshold, so the 1 pF at the comparator's input settled with 14 ns against some 70 ns between a code
   change and the next decision. The select devices are 4 and 8 um, 1.9 kohm at ss_cold.

Divider ratio over its budget
   Divider resistors of 1.41 by 85.5 um gave 1.03% at 3 sigma on the pull-up after the bridge doubles the
   ratio error, against 1.0% budgeted. They are 2.85 by 173.1 um, which gives 0.50% in the recorded
   mismatch run.

Cold operating points at 4 CPU s each
   Below about -32 C some kit NMOS bins (nfet_01v8_lvt of 1 um at 0.15 um, in the predrivers among
   others) keep Newton iteration from converging even in triode, so every driver operating point at
   -40 C fell back to gmin stepping and the first sweep took 205 CPU s at tt. Cold points now go straight
   to source stepping on KLU with reltol 1e-5 (at the default reltol it stopped 40 uV short at the pads),
   and warm points run as a deck of their own, which brought the sweep to about 47 CPU s at tt.

Idle current read from a metastable latch
   An idle reading at the start of a transient gave 162 uA at ff_cold, because the operating point leaves
   the comparator's NOR latch at its metastable point, where it draws crossbar current. The
   impedance_cal deck lets a first decision set the latch, with the replicas still off, and averages the
   supply current over 80 ns after it, because the trapezoidal rule rings in the current of a supply that
   charges capacitance. It reads 57 uA at ff_cold, the divider's own current.

Sweep operating points at ff_cold through gmin stepping
   At ff_cold every operating point of the closed-loop bench's code sweep failed plain Newton and fell
   back to gmin stepping only after its iteration limit. The sweep sets noopiter, which starts with gmin
   stepping and gives identical codes, and ff_cold fell from about 78 to 60 CPU s.

Closed loop one step under the sweep
   At ss, ff and ff_cold the successive approximation on the transistor comparator ends one code under the
   sweep's crossing. The comparator reads its input about 2 mV high (-2.16 mV of offset at ff_cold without
   mismatch, against -2.15 mV at the sweep's code 20), so this is its own offset, inside the budget, and
   the row allows one step.

Comparator bench started at the latch's balance
   The output latch of the comparator bench settled at its metastable point in the operating point (q
   0.85 V, qb 0.82 V), so every transient began with dynamic gmin stepping (172 iterations at tt). A
   nodeset starts the latch from a held decision. At ff_cold gmin stepping still runs and ends with q low,
   and the offset moved by under 0.03 mV.

Bench receiver
--------------

Phase pulled onto an edge by two wrong bits
   Choosing the phase by the largest inner eye alone let two wrong bits move it onto an edge, and 62
   errors were reported instead of 2. The phase with the fewest errors is chosen first, then the largest
   eye among those.

Compared bits cut off by the end of the record
   At ss the lane's last compared bit fell within a UI of the end of the 240 UI record, so the phase search
   could only take delays that the record still covered, and it settled on an edge with 40 errors and a
   negative eye, although the waveform itself was clean. The receiver now fails when the record does not
   cover every delay within one UI of the correlation peak, and the lane runs 248 UI.

Damaged records passed
   A far-end record with one UI of time points missing was accepted, because the analysis interpolates
   across the gap, and a far end stuck at 0 V for one UI gave 0 errors, because a sample exactly at the
   threshold counted as a correct zero and the phase search settled on it. The reader now rejects a time
   step of more than twice the run's maximum step, a sample within 1 mV of the threshold counts as an
   error, and the analysis rejects arrays given to it directly that are not finite or whose time does
   not increase.

Logic
-----

Words dropped after the FIFO started reading
   The write side first held a word back when its level, taken against the synchronised read pointer,
   reached four. That pointer lags by up to three words, so with clk_par at exactly twice clk_word the
   write side saw a full FIFO at an occupancy of two or three and dropped a word at some phases (193 of
   197 half-words wrong at ff in the logic bench). The write side no longer waits for room, and the read
   side, whose view of the write pointer can only lag, flags a read at a level of zero or a level above
   four.

De-emphasis write lost after reset
   The bench wrote the de-emphasis register on the first clk_word edge after rst_n rose, while the
   clk_word reset synchroniser still held the registers in reset, so the driver sent at code 0 and the
   far-end checker counted 166 errors. Register writes are taken from the third clk_word edge after rst_n
   rises, and the bench now waits for it.

Background loop followed a wrong answer to a rail
   Nothing checked that the comparator's answers were still possible, so with rext opened in data mode the
   loop walked both codes to 0 (74 ohm) with no flag. Every background cycle now also brackets each
   replica at codes 0 and 63, whose answers must differ, and a failed bracket, or four agreeing answers
   that ask past a rail, restores the last codes at which a code and the next disagreed, freezes the loop
   and raises status bit 8 while the data runs.

Rail rule flagged a good part
   Freezing whenever a code sat at 0 or 63 would have flagged a part whose targets lie in the end step,
   which rests at 0 and 0. A rail fails only when four agreeing answers ask to move past it, the rule that
   bring-up uses.

Bring-up failures that the bench could not see
   Both failure cases failed the pull-up step, and the codes-held check read a clk_par register that
   cannot load while ck_en is low, so a loop that went on to wake after a failed pull-down step, or
   committed the pull-up code of a failed step, still passed. Cases now fail the pull-down step at both
   ends, and every word clock checks the loop codes, the clk_word holding register and the driver pins
   against their values from before the failure.

Link model
----------

Model eye above the transistors' with edges from kit inverters
   With main and post driven by kit inverters, the model's eye on the lane's own bits was 17.7% above the
   transistor lane at ss_cold. The retime flop's mainb comes 25 to 43 ps after main (tt to ss), so the
   lane's falling far-end crossings come 26 ps after its rising ones at tt. The edge run now drives the
   driver through the retime flops, and the model takes rising and falling edges separately.

Model eye above the lane on the extracted stage
   With the stage extracted, the lane's eye at ss_cold fell from 316 to 293 mV while the model's stayed at
   340 mV, and the agreement was 15.9% against 15%, because the edge run still stepped schematic retime
   flops clocked straight from the bench clock. The drawn retime flop is slower (its slave and slaveb carry
   about 2 fF of wiring each) and the stage clocks it one inverter late. The edge run now uses the drawn
   output_flop, extracted alone (its layout key in the slice's configuration), behind the stage's three-wide
   retime clock inverters with the drawn stage's 10 fF of routing on them, and the agreement at ss_cold is
   9.1% (``signoff sim signoff/romux.toml lane --corner ss_cold``, extracted stage).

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

Code 0 read as a post tap above zero at ff
   At the calibrated codes of ff the repeated level of code 0 came out 1 uV above its transition level,
   which are one and the same state, so the reader took it for a driver that repeats above its transition
   and the model for a post tap above zero, and the lane and model benches stopped. Levels of the two
   states that agree within the 0.5 mV settling tolerance are now taken as one.

Pulse tail folded into the period
   With a 128-UI period the first frequency bin (19.4 MHz) was 5% below the DC transfer of the channel,
   whose skin-effect tail had not decayed, so long runs of PRBS31 were off by several millivolts. The
   period is 512 UI and the DC bin is taken from the channel at 1 kHz.

Logic flow
----------

FIFO read path short of setup at the slow library
   Mapped against the typical library and the kit's full adders, the read enable of the gearbox (Gray
   decode of the synchronised write pointer, level compare, enable into the 49 read-side flops) reached
   the data flops 0.28 ns late after global routing at the slow library, and timing repair could not close
   it. Synthesis now maps against the slow library without the full adders, and the path has positive
   slack from placement on.

Comparator synchroniser left unconstrained
   A max delay from an input port without an input delay gave OpenSTA no start for the path, so the D pin
   of cmp_out's first synchroniser flop was reported unconstrained. cmp_out and rst_n are now referenced to
   clk_word with zero input delay and keep the same bound.

Detailed route held by one spacing violation
   A met2 spacing violation between the route of data[3]'s pin and a VDD via stack at the top edge of the
   die stayed through 20 iterations and took detailed routing to 4.5 minutes of wall time. A core margin
   of 4 um keeps the pins clear of the rails.

Flop setup of 1.43 ns at ff
   The characterised flop closes on latch_clock, one driver ahead of clk_par, and at ff its output switched
   2 ps before clk_par crossed half supply at mux16to4's pin. The 10% pushout rule on that negative
   clock-to-output delay rejected every point of the bisection. Clock-to-output is now taken from
   latch_clock's rising edge, while setup and hold stay referenced to clk_par at the pin.

Flop reference run without an edge
   The tested flops close for the first time at the characterised edge, and their operating point could
   already hold the new value, so the reference run saw no output edge. Each tested flop now starts from
   an initial condition holding its data's first value.

Timing run stopped by a segmentation fault
   The paths of one find_timing_paths search are freed by the next search, and the timing script read a
   list after a later search had run. Each list is now read before the next search.

Detailed route slow to converge
   With no padding, neighbouring cells' pins crowded met1, and the first iteration of detailed routing left
   1052 violations, mostly met1 shorts. Clearing them took eight iterations, one of them a 467 CPU s pass
   over stubborn tiles. Two sites of padding on each side of every cell bring it to four iterations.

Pin access run twice
   The stock flow runs pin access in global routing and again in detailed routing on the same placement,
   237 and 321 CPU s in the CI run on ae6d718. It now runs once, in global routing with one access point a
   pin, and detailed routing reuses the stored access points.

Idle
----

Cold idle current set by the simulator's gmin
   With ngspice's default gmin of 1e-12 S across every junction, the idle deck read 3.9 nA at ss_cold,
   where the devices' own leakage is 0.33 nA, and 34 nA against 30 nA at ff_cold. The deck sets gmin to
   1e-15 S. A further step to 1e-17 S moves the ss_cold figure by 1%, and the change moved the figure at ff
   by 4 nA of 30.9 uA.

Cold idle figures taken for a unit slip
   At 0.0039 uA (ss_cold) and 0.034 uA (ff_cold) against a limit of 150 uA, the figure looked as if it had
   been printed without its unit's prefix, so the row was not measured there. The idle bench names
   current_ua in as_printed.

Whole-slice idle run too slow for CI
   With the input clock running, the stopped blocks' MOSFETs are still evaluated at every time step of the
   clock, so 240 UI of the whole slice took 526 CPU s at tt. That run is the make idle-slice target,
   recorded in doc/idle_slice.rst, and CI keeps the static idle deck of the driver and the stage.

Lane
----

Customer's commands ran the schematic stage
   Outside signoff there is no signoff netlist, so `make lane` and `make model` included
   spice/fullrate_stage.spice although `make lane` had just drawn and extracted the stage. Both now include
   the extracted stage and retime flop of `make layout` and print every block's netlist. That extraction
   names the counter's internal nodes by position, so the lane's start states are found by the devices
   each node joins.

LC cells in the channel cost time steps
   With LC cells between the channel's loss lumps, one time point in ten was rejected on truncation error,
   and the lane took 56 points a UI where its 9 ps step allows 45. Each lossless stretch is now one T line a
   conductor with the odd mode's impedance and delay. Rejections fell from 342 to 18 in 60 UI, the
   transient's CPU by 18%, and the far end came closer to the scikit-rf line.

Dividers of the lane free to start in another state
   The lane's .ic lines pin only the dividers' slave latches, and gmin stepping picks the master latches.
   In the CI run on ae6d718 the lane's clk_par ran whole UI off the clock path's run that times the data
   source (1 UI early at tt, 4 early at ss_cold, 2 late at ff), and at ff the first word reached the driver
   about 2 UI after the enable allows for. Every run still counted 0 errors. This is not repaired, because
   pinning the master latches also changes the clock path's run.

Faster operating points in another latch state
   Device bypass and source stepping each took the lane's operating point about five times faster but into
   another latch state (bypass moved clk_par 3.4 ns earlier, and source stepping left 325 nodes more than
   10 mV from the clock path's own state). Neither is used.
