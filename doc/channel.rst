Channel
=======

The channel is the project's own model of a package (12 mm, 85 ohm differential), a connector (8 mm,
110 ohm), 50 cm of 100 ohm differential stripline and a second connector. One table
(``channel/backplane.toml``) feeds both the SPICE ladder (``python3 -m romux.channel --spice``) and the
scikit-rf model. The ladder lumps the skin-effect (series R-L) and dielectric (shunt G-C) branches every
12 mm, and each lossless stretch between the lumps is one T line a conductor with the odd mode's impedance and
delay. The far end is 100 ohm differential with 200 fF a side, and the near-end pad capacitance is the
driver's pad_esd. No compliance with a standard is claimed.

Design
------

The conductor impedance is sqrt(Rdc^2 + 2j Ks^2 f / 1 GHz), fitted with the error weighted in ohms, because
a fit to Ks (1 + j) sqrt(f) has no DC limit and was 0.6 dB off at 10 MHz. The dielectric fit starts from
several fixed points and keeps the best, so the netlist is the same on every run. Lumps stay 12 mm apart
with every branch in each, because a pattern that repeats every 30 to 60 mm puts a stop band between 1.25
and 5 GHz. T lines replaced LC cells between the lumps, because the cells cost the lane time steps and their
phase lag smeared its edges (doc/lane_step.rst). A coarser ladder that still met the frequency bounds had a pulse
3.5% of the cursor off the line and moved the lane's eye at tt by 13.5 mV, so the bounds alone do not judge a
ladder.

=============================================================  =====================
Figure (``tests/test_channel.py`` and the channel's own runs)  Value
=============================================================  =====================
trace loss at 1.244 GHz, scikit-rf                             14.00 dB
trace loss at 1.244 GHz, ladder                                13.98 dB
whole channel loss at 1.244 GHz, scikit-rf                     14.35 dB
ladder against scikit-rf, up to 2.5 GHz                        within 0.20 dB
ladder against scikit-rf, up to 5 GHz                          within 0.81 dB
ladder's phase against scikit-rf, at 1.244 and 2.5 GHz         0.57 and 0.17 degrees
=============================================================  =====================

The ladder must stay within 0.3 dB of the scikit-rf line up to 2.5 GHz and within 1 dB up to 5 GHz, and its
pulse must match an FFT of its S21. ``make doc/channel_loss.png`` draws the loss.

.. image:: channel_loss.png
