Calibration stalls after the conveyor change
============================================

With the flipped-follower conveyors and the larger core capacitors, the system bench at tt calibrated and measured, but the calibration transient stopped with "timestep too small" at ss_hot (3.415 us) and at ff_cold (3.309 us). ngspice named the p-well junction of the tail well in cc2's ground buffer (xg2.xwi) at both corners. The thd bench at ss_hot stopped at the same time point.

The named well is not the cause. In a copy of the ss_hot calibration deck, the tail, sense, output and gate nodes of that buffer, n1, n2 and ib2 moved by less than 0.2 mV over the last 100 ns before the stop. Both stops fall within a few nanoseconds of a comparator decision, as the stops traced in the first cut did, and the well is only the first junction in the netlist whose voltage limiting fires.

With chgtol at its default of 1e-14 instead of 3e-14, the thd bench ran through at ss_hot, ss_cold and ff_cold. After the conveyors' NMOS mirrors were split into narrower fingers, ff_cold stopped again, at 4.809 us with that setting and at 4.709 us with gmin raised to 1e-13, and ran through with reltol 5e-5. These settings are in signoff/ganta.toml, so the figures at those corners come from scratch copies of the configuration with only these options changed. The stop itself belongs to the comparator's regeneration and stays open.
