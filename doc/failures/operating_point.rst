Operating point of the whole circuit
====================================

Each block found its operating point alone, but the whole circuit did not: Newton's first attempt failed, gmin and source stepping failed after it, and the transient operating point stopped with a time step too small, reported at an isolated well's diode (isolbox). rshunt=1e12 and noopiter, which starts with gmin stepping, fixed tt, but the operating point still failed at ss_hot. With rshunt=1e10 and gmin=1e-11 it was found at all four corners. A 10 Gohm shunt droops a held comparator input by 0.04 mV during a cycle, equally on both inputs, and loads the replica's output by a millionth of its current. The options sit in the [spice] table of signoff/ganta.toml, so every bench gets them.

The figures in this note come from development runs of the schematic, made with signoff sim while the block was designed. Their decks were not kept.
