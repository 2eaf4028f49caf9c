Replica's cascode amplifiers out of saturation at ss_hot
========================================================

The system bench at ss_hot gave a least saturation margin of -231 mV, in xbt, the tail of the amplifier that regulates the replica's NMOS output cascode. An operating point of the whole schematic at ss_hot, seg 1, code 116 (a bench of the same harness, run with signoff sim at ss_hot) showed the cause: xbt and xat, the two amplifier tails, and xal3, the load of the PMOS amplifier's gain stage, were copies of the vbp and vbn diodes. Those diodes are 0.3 um wide and set the conveyors' cascode gates, so by design they run at a large overdrive (vbp at 0.90 V, 2.1 V below VDDA at 3.0 V). A copy of them needs about 1.3 V of drain voltage, which xbt did not have (1.34 V of bt's 2.33 V was the pair's gate-source voltage above d4) and xal3 only just had (gp sits 0.76 V above VSS, margin -24 mV).

The tails and the load are now half units of the conveyors' own mirror gates, ib for xbt and nb for xat and xal3, whose overdrive is that of the unit mirrors. xal3 stays equal to xat, so the gain stage still carries twice the current of one mirror load. The same operating point then gave at least 54 mV on every device of the replica, and the least margin of the whole circuit moved into the conveyors.

With the change the system bench gave, at tt, ss_hot, ss_cold and ff_cold: headroom 93.8, -8.0 (cc2's xpa at code 118), 30.0 and 95.4 mV; f0 4.852, 4.892, 4.819 and 4.984 MHz; seg and code 1,38 / 1,118 / 1,33 / 0,47; replica residual 0.08, 1.08, 0.86 and 1.10 mV. The ss_hot code moved up by two, so its code margin fell from 11 to 9; the residual, which is set by the kick at the hold edge (note on the replica's kick), fell at tt and rose at ss_cold and ff_cold. Those rows stay in signoff/pending with these figures.
