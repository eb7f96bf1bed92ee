Idle
====

In idle the logic lowers ck_en and drv_en and holds every code at its calibrated value. clock_gate stops ck
low and ckb high behind its own synchroniser, so mux16to4 and the full-rate stage stop with every flop static,
while the input clock, clock_input and the gate's synchroniser keep running. With drv_en low the predrivers
hold every SST unit and trim leg off, so the pads are held only by leakage and the far-end termination.
impedance_cal's divider keeps drawing its current, and the replicas stay off.

Idle bench
----------

The idle deck (``benches/idle.sp``, bench idle) gives row idle_current, the supply current of the driver and
the drawn full-rate stage. ck and ckb are held by clock_gate itself, with ck_en low and its inputs at the
levels of a stopped input clock, and carry the lane's 12 fF route estimates. No bench clock runs, because
100 us of a 2.488 GHz clock would cost about 200,000 CPU s a corner. d[3:0] is held at 1010, the codes at the
lane's calibrated values at tt (de-emphasis 27, impedance 33 and 33), and the far end is 100 ohm across the
pads with 200 fF a side. The channel is left out, because at DC it only adds 31 ohm and both pads idle at one
voltage. Every latch starts from a stopped state set by .ic, because an operating point can leave a latch at
its metastable point. The transient runs 110 us with no maximum step, and the figure is the mean over the
last 10 us. gmin is 1e-15 S, because at the default 1e-12 S its currents exceed the devices' own leakage at
ss_cold by ten times. clock_gate's own supply is printed and is not part of the row.

=======  =====================  ===========  ====================  ============================
Corner   Driver and stage (uA)  Driver (uA)  Full-rate stage (uA)  clock_gate, not counted (uA)
=======  =====================  ===========  ====================  ============================
tt       0.630                  0.606        0.0238                0.0082
ss       1.964                  1.901        0.0636                0.0172
ss_cold  0.00145                0.00139      0.0000594             0.0000189
ff       90.81                  86.58        4.23                  2.43
ff_cold  0.0927                 0.0884       0.00434               0.0020
=======  =====================  ===========  ====================  ============================

These are the idle bench of the CI run on 81f73f5, with the full-rate stage extracted and the driver and
clock_gate on their schematics. The driver's share at ff is about three times that of the first built slice
(26.69 uA), because the last stages of its code chains (m=150 on each pull-up bit, m=30 on each pull-down
bit) and the spare inverters that equalise their loads leak.

Whole slice
-----------

``make idle-slice`` runs one deck of every block (``benches/idle_slice.sp``) for 240 UI at each locked corner
with the input clock running and writes doc/idle_slice.rst. In the run recorded in ed77b15 the slice draws
3.44 to 5.80 mA, almost all of it clock_input's three CML stages and bias, with 37 to 57 uA in
impedance_cal's divider. The logic's own power is not included. It costs 858 to 1044 CPU s a corner, because
the stopped blocks' MOSFETs are still evaluated at every step of the running clock, so CI keeps the static
idle deck.

Open
----

The leakage of the code chains leaves 59 uA of the 150 uA limit at ff, where 50 uA of margin was budgeted
(design review, C13). Until the top level lands, each block is fed from its own ideal supply, so the row
measures exactly the driver and the stage, and the top level must keep a sense point for each of them (P8).
