Link model
==========

The link model (``romux/model.py``) runs the link bit by bit. At de-emphasis code k the driver is a source
whose resistance is the sum of the measured pull-up and pull-down impedances. Its open-circuit level has a
main tap, half the sum of the measured transition and repeated levels, times the current bit, and a post tap,
half their difference, times the previous bit, both scaled from the 100 ohm bench load to open circuit. The
source drives the measured pad capacitance, the channel as a scikit-rf network from
``channel/backplane.toml`` and the far-end termination of 100 ohm with 200 fF a side. Each level change
arrives with its tap's measured rising or falling edge, taken through the drawn retime flops, because mainb
follows main by 25 to 43 ps. The driver gives no differential voltage until it is enabled.

The sampling phase is the one with the largest inner eye, searched every 1/16 UI and then every 1/64 UI
around the best. Each bit's margin there is set against 2 mV rms of noise at the termination and 4 ps rms of
random jitter times the waveform's slope, and the error-rate estimate is the mean of the Gaussian tail
probabilities of all bits. The model picks the code with the largest eye over codes 0 to 31.

Block runs
----------

The block runs (``romux/blocks.py``) are short ngspice runs that each bench makes for itself at its own corner:
the driver's levels at every code from one transient that holds each state for 3 ns, its impedances with the
pads forced to 0.75 and 0.25 of the supply, the pad capacitance from a differential probe at 1.244 GHz, the
edges through the drawn output_flop behind the stage's retime clock inverters, and the clock path's wake
latency. The model bench makes only the runs that the model reads. It first runs 64 replica points at the
corner's own temperature and calibrates on them, so the model runs at the codes that the logic would reach,
and then runs the driver's level and edge runs. A level that moves by more than 0.5 mV in the last 0.5 ns of its hold fails
the run, because code 16 had not settled within 1.5 ns at ss.

Figures
-------

=======  ========  =========================  =====================  =============  ======================  ========  =====
Corner   Eye (mV)  log10 error-rate estimate  Opening at 1e-12 (UI)  Code picked    Impedance codes (ohm)   Pad (fF)  CPU s
=======  ========  =========================  =====================  =============  ======================  ========  =====
tt       318.28    -540.7                     0.656                  27 (9.67 dB)   33 and 33 (49.5, 49.8)  542       278
ss       286.86    -463.6                     0.625                  28 (10.33 dB)  48 and 55 (49.1, 49.1)  451       239
ss_cold  285.51    -400.8                     0.562                  28 (10.32 dB)  45 and 39 (48.6, 49.2)  491       250
ff       343.53    -532.2                     0.688                  27 (9.68 dB)   24 and 26 (49.2, 49.7)  562       245
ff_cold  345.39    -551.3                     0.688                  27 (9.68 dB)   20 and 16 (49.2, 49.6)  599       274
=======  ========  =========================  =====================  =============  ======================  ========  =====

These are the model bench of the CI run on 81f73f5, over 1,000,000 bits of PRBS31 after a 64-bit preamble,
built on block runs of each corner. The opening is the phase range over which the estimate stays at or
below 1e-12, from a bathtub scan in steps of 1/32 UI. The pad capacitance is the effective value at
1.244 GHz, with the driver's own units and trim legs as well as pad_esd. The CPU column includes the replica
sweep, the block runs and the bathtub scan. In that run the bench still read a whole replica sweep and took
part of its block runs from a store shared with the other benches, which the project has since removed.

The model's eye on the lane's own 127 bits is within 7.17% of the transistor lane at every corner in that run
(row model_agreement, doc/lane_step.rst). The edges come through the drawn retime flop because edges from
schematic flops put the model above the extracted lane by more than the row allows (doc/failures.rst).
