Operating point of the whole circuit
====================================

Each block found its operating point alone, but the whole circuit did not: Newton's first attempt failed, gmin and source stepping failed after it, and the transient operating point stopped with a time step too small, reported at an isolated well's diode (isolbox). rshunt=1e12 and noopiter, which starts with gmin stepping, fixed tt, but the operating point still failed at ss_hot. With rshunt=1e10 and gmin=1e-11 it was found at all four corners. A 10 Gohm shunt droops a held comparator input by 0.04 mV during a cycle, equally on both inputs, and loads the replica's output by a millionth of its current. The options sit in the [spice] table of signoff/ganta.toml, so every bench gets them.

The figures in this note come from development runs of the schematic, made with signoff sim while the block was designed. Their decks were not kept.

Held-code deck at ff_cold, without noopiter
-------------------------------------------

In a whole ``signoff run`` of signoff/ganta.toml on the tree of commit bf35f45, the planted fault that swaps the comparator's inputs was not counted: at ff_cold its search ran to seg 1, code 127 as intended, but the response deck at that held code found no operating point. Dynamic gmin stepping, source stepping and the transient operating point all failed, the last with a time step too small on the p-well to deep n-well diode of the ground buffer's isolated pair (xg2's xwi), and the system bench stopped without figures. The same deck, copied with its header and run alone, failed the same way in 66 s; with the same options but without noopiter, Newton's direct attempt converged in 2 s. gmin=1e-12 or reltol=1e-3 in place of the project's values also converged, and itl1=500, gminsteps=50, srcsteps=50 or rshunt=1e9 with noopiter did not.

Without noopiter, ngspice tries Newton directly and falls back to the same dynamic gmin stepping, then source stepping, so no deck loses a method. The operating points of the untrimmed, calibration and response decks of the system bench at the four corners, each run alone with the kit's .spiceinit, all converged both with and without noopiter. noopiter is therefore dropped from the [spice] options; the whole sign-off run after the change (Datasheet, its table) shows whether any deck's figure moved. Why gmin stepping stalls at that junction is not found yet: the review's R41 (the isolated wells' junctions) stays open for the conveyor issue.
