Small shapes of the first drawn leaf
====================================

Besides the Metal5 sheet and the n-well ties, the first kit DRC of the leaf (signoff run of signoff/ganta_core.toml, drc only) found 201 M1.d errors and the TopVia enclosure rules TV1.c, TV1.d and TV2.c, with TM1.a, at the stacks that bring the capacitor buses down to Metal4.

The M1.d errors came from the gate contact pads (0.26 by 0.32 um, under 0.09 um2) and from the via pads on the strips of the 0.3 um wide devices (xrp, xrn). Gate pads are now 0.3 by 0.36 um, and strip pads on devices under 0.5 um are 0.44 um tall. The stacks had 1.2 um TopMetal1 pads, where TopMetal1 must be 1.64 um wide and enclose TopVia1 by 0.42 um and TopVia2 by 0.5 um. Both top metal pads are now 2 um square and the Metal5 pad 0.8 um.

A later change placed the n1 and n2 drops at the mean of the trunk positions that they serve, and that point fell off the 5 nm grid (topvia1_drw_Offgrid). Drop positions are rounded to 10 nm.
