Comparator sampled S instead of the switched capacitor
======================================================

In phase 1 the replica's current charges Cavg and Csw together, and S rises at about 0.9 mV/ns. The part that flows into Csw crosses the S switch, so at the end of phase 1 the top plate of Csw sat 4.3 mV below S at tt. Phase 2 hands Csw's charge to x, so the balance is set by top. A comparator that holds S therefore balances about 3 % of Vd away from Rx = R_sc/4, and the error follows the switch's on-resistance over the corners instead of the capacitor.

The comparator now holds top, with the hold edge one gate ahead of the S switch opening, and its track-and-hold uses small complementary switches. In the same deck the held difference came within 0.5 mV of top - VCMD just before the hold edge.

The figures come from a development deck of vref, bias_dac, ccr, gbuf, sc_res and the comparator at a held code (tt, code 64 and 93), run with signoff sim on the commit before a805e8b and on a805e8b.
