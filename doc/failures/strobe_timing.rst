Comparator strobed before its preamp has settled
================================================

Open: the cause is found, the first fix stalled the calibration transient and was not kept.

With the replica's output steady (note on the replica's output ringing), the calibration at tt still chooses a code
where the replica's Rx from an operating point is 3377 ohm against R_sc/4 = 3511 ohm. The hold-edge residual
(1.5 mV of 140) explains about 1 % of it.

A development deck of the system bench's harness with the logic replaced by fixed levels (seg 1, ph_en high, tt,
commit 56bbbec) held the code at 24 and at 30 and recorded the comparator's nodes. At code 30 the held difference
(top against VCMD) was +4.6 mV, at code 24 +0.4 mV, and the comparator decided the same way at both. The preamp's
output was +25 and +87 mV at the strobe, where its gain of about -15 gives -69 and -6 mV for those inputs: it
crossed zero at a held difference of about +6.2 mV. The comparator bench alone trips at -0.01 mV, so the offset
comes from the timing, not from the devices.

Cause: sc_res raises the strobe at the start of phase 2, less than 1 ns after the hold edge. During phase 1 top ramps
by about 1.1 mV/ns as the replica charges Csw and Cavg, from about 60 mV below VCMD, and the preamp, whose output
has a time constant of about 7 ns, starts phase 1 saturated. At the strobe its output still lags the ramp by about
6 ns, about 6 mV at the input, so the loop settles where the replica's current is about 4 % too large and f0 reads
that much higher. The comparator bench strobes 5 ns after the hold edge on a flat input and so does not show it (its
slope segment reads 2.4 mV at 0.75 mV/ns).

Attempt: the strobe as phase 2 and a copy of it delayed by an rppd and cap_cmim time constant of about 29 ns, so
that it rose about 23 ns after the hold edge and still fell with phase 2. In the fixed-code deck the preamp then
settled on the held value (-67 mV at +4.6 mV held) and the decision turned over. The system bench at ss_hot chose
code 103 instead of 117 and gave 4.72 MHz instead of 4.88. But the calibration transient stopped with "timestep too
small" at ss_cold (1.832 us) and, with three inverters squaring the delayed edge, at ff_cold (3.820 us), each about
20 ns after a clock's falling edge, as the latch regenerated in an otherwise quiet stretch of phase 2 where the
time steps had grown (note on the stalls at regenerative edges). A fix that runs through every corner and every
mismatch sample without changing the simulator's options is still to be found; the offset stays, and f0 reads about
4 % higher than the design equation gives. The figures are from development decks at tt that were not kept and from
signoff sim of the system bench on a working tree with the change, which was not committed.
