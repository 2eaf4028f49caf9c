N-well ties in long PMOS rows
=============================

The first leaf had n-well ties only at the ends of each PMOS row. The kit's DRC (signoff run of signoff/ganta_core.toml, drc only) reported seven LU.a errors, where P+ diffusion lay more than 20 um from an n-well tie in the widest rows of cc_core and of the mirror copies.

Each PMOS row with more than about 35 um of devices now has a tie in its middle as well. In the mirror copy row it sits between the third and fourth copy, so that the tiles on either side see the same surroundings. The substrate side is held by the script's own LU.b figure, which is 15.9 um in the final leaf.
