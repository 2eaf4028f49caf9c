Replica's quarter output rang at 50 MHz
=======================================

Found while looking for the cause of the spread of f0 over mismatch. At tt the calibration chose seg 1, code 36, where
the replica's Rx from an operating point (Vd/(4 Iout), S held at VCMD) was 3285 ohm, 6.4 % below R_sc/4 (3511 ohm).

A development deck of the system bench's harness with the logic replaced by fixed levels (seg 1, code 36, ph_en high,
8 us at tt) showed why. The replica's quarter-output current, the drain current of xopk less that of xonk, swung
between about 5 and 15 uA in every cycle with a period of about 20 ns, around a mean of 10.4 uA, and top rose by
15 mV in the last 5 ns before the hold edge. The comparator then saw top 13 to 16 mV above VCMD at code 36, where the
charge balance should have put it, and its decision alternated from cycle to cycle.

Cause: the regulation loop of the PMOS output cascode (xap1 and xap2, the gain stage xag, the Miller capacitor xcp)
was unstable. Its loop gain, taken with a source in series with xopk's gate in the operating-point deck, had 53 dB at
DC, crossed -180 degrees at 50 MHz with 2.5 dB left and unity gain near 100 MHz: a margin of -53 degrees. The gain
stage's transconductance is small, so the right-half-plane zero of the 0.15 pF Miller capacitor sat near 20 MHz. A
step of 100 mV on S grew into a limit cycle of gp between 1.16 and 1.96 V. A larger Miller capacitor (0.6 and
1.2 pF) and a grounded one at gp (0.6 to 2.4 pF) were tried in the same deck and still oscillated.

Fix: a nulling resistor in series with xcp (rppd, 0.5 by 60 um, about 30 kohm). The loop's margin is 56 degrees at
tt, 74 at ss_hot, 72 at ss_cold and 55 at ff_cold, each at the code that the system bench chose at that corner, and
the 100 mV step on S settles without ringing. The NMOS cascode's loop, a single stage with its capacitor to VSS, has
72 to 76 degrees and was left as it was.

With the replica steady, the calibration at tt chose code 29 instead of 36, the replica's Rx at that code is
3393 ohm, and f0 fell from 4.81 to 4.65 MHz: the ringing had raised the calibrated bias by about 3.5 % and so hidden
part of the core's own shortfall (note on f0 after calibration). The figures are from signoff sim of the system
bench at tt on the tree of this note's commit and the one before it; the loop gains and transients come from
development decks of the system bench's replica and calibration harness, which were not kept.
