Top bias source at its limit at ss_hot
======================================

With the flipped-follower mirrors, the system bench at ss_hot (seg 1, code 100) found every output mirror device saturated at the signal peaks, but the least margin was -0.06 mV, in the half-unit top source of cc2's slice a (xpa) at VIN = VCM - 0.2 V. At that input n2, which is cc2's Y, sits 0.2 V above VCM at DC, and the gate node of M1a sits a further Vgs above it, so xpa had only about 0.15 V across it at 3.0 V, equal to its saturation voltage.

Every PMOS copy of the bias input (the input diode, the half units, the bottom feed, the cascode bias feed, and the follower and ground buffer feeds in cc1, cc2 and cc3) was widened by 20/14 at the same length. The ratios, and so every current, are unchanged, and each copy's saturation voltage falls to about 0.13 V. The same bench at ss_hot then gave a least margin of 17.6 mV (seg 1, code 99), and at tt 90.1 mV.

Both runs are the system bench on the schematic of this branch, with the replica and Csw that the conveyor change needs and, at ss_hot, chgtol at its default (see the note on the calibration stalls).
