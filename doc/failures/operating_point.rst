Operating point of the whole circuit
====================================

Each block found its operating point alone, but the whole circuit did not: Newton's first attempt failed, gmin and source stepping failed after it, and the transient operating point stopped with a time step too small, reported at an isolated well's diode (isolbox). Two options fixed it for every corner: rshunt=1e12, which gives each node a 1 Tohm path to ground, and noopiter, which starts with gmin stepping. Both sit in the [spice] options of signoff/ganta.toml, so every bench gets them.
