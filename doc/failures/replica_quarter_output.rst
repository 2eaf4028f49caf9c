Replica's quarter output short by 5 to 15 %
===========================================

With the flipped-follower mirrors in the conveyors and a replica built the same way, the calibrated f0 spread from 4.83 MHz (ss_hot) to 5.65 MHz (ff_cold), while the biquad bench gave the same f0 at ss_hot as at tt for the same probe Rx. A held-code deck at each corner's calibrated code, with a copy of cc2 and its ground buffer beside the replica and S held by an ideal source at VCMD, compared what the calibration sees, Vd/(4 Iout), with the core's small-signal Rx. The ratio was 1.047 at tt, 1.082 at ss_hot, 1.099 at ss_cold and 1.153 at ff_cold, while the replica's own X current matched the core within 2.7 %.

The quarter output was the cause. Its NMOS copy was one 1.5 um finger against the 3 um fingers of the mirror input, so its threshold differed, and in a flipped-follower mirror each copy also carries the bias offset (ib/2 on each side), which then no longer cancelled against the PMOS copy. The error grew where the offset is large against the signal.

The NMOS mirror devices of every conveyor now have four 1.5 um fingers (same area), and the quarter copy is exactly one of them. The ratio became 0.976 at tt, 1.008 at ss_hot, 0.968 at ss_cold and 0.974 at ff_cold. What is left is the replica's large-signal Rx at Vd of about 140 mV against the core's small-signal Rx.

The decks were built from the replica deck of the system bench at each corner (system runs of this branch with chgtol at its default away from tt) and run with ngspice.
