Operating point of the whole circuit
====================================

Each block found its operating point alone, but the whole circuit did not: Newton's first attempt failed, gmin and source stepping failed after it, and the transient operating point stopped with a time step too small, reported at an isolated well's diode (isolbox). rshunt=1e12 and noopiter, which starts with gmin stepping, fixed tt, but the operating point still failed at ss_hot. With rshunt=1e10 and gmin=1e-11 it was found at all four corners. A 10 Gohm shunt droops a held comparator input by 0.04 mV during a cycle, equally on both inputs, and loads the replica's output by a millionth of its current. The options sit in the [spice] table of signoff/ganta.toml, so every bench gets them.

The figures in this note come from development runs of the schematic, made with signoff sim while the block was designed. Their decks were not kept.

Held-code decks with sparse 1.3
-------------------------------

In a whole ``signoff run`` of signoff/ganta.toml on the tree of commit bf35f45, the planted fault that swaps the comparator's inputs was not counted: at ff_cold its search ran to seg 1, code 127 as intended, but the response deck at that held code found no operating point. Dynamic gmin stepping, source stepping and the transient operating point all failed, the last with a time step too small on the p-well to deep n-well diode of the ground buffer's isolated pair (xg2's xwi), and the system bench stopped without figures. The same deck, copied with its header and run alone, failed the same way in 66 s. With noopiter dropped, Newton's direct attempt converged in 2 s; gmin=1e-12 or reltol=1e-3 in place of the project's values also converged, and itl1=500, gminsteps=50, srcsteps=50 or rshunt=1e9 did not.

Attempt: noopiter dropped from the [spice] options (commit c3e04b8). In the whole ``signoff run`` on that tree, the stability deck at ss_hot and, in the comparator fault's run, the headroom decks at ss_hot and ff_cold failed every method instead, on the same diode. The figures of the rows that ran were unchanged. Reverted.

Cause and fix: these decks ran ngspice's default solver, sparse 1.3, which had already stalled calibration transients at comparator decisions where KLU did not (note "Calibration transient too slow, and stalled at comparator decisions"); the calibration decks use KLU since then, the held-code decks did not. Every whole-circuit deck that the benches write now asks for KLU, except the noise deck, because KLU breaks ngspice's .noise. The model bench's block decks asked for it too in the whole ``signoff run`` on the tree of commit e542120, and its law deck then found no operating point at ss_cold and ff_cold, with KLU reporting a singular matrix at a device node of cc2's output copies; those decks keep sparse 1.3, with which they found their operating points at every corner in every run so far. With the project's options (noopiter kept) and KLU, the operating points of all 57 decks of the two runs above were found by gmin stepping with no failed step: the system bench's decks (untrimmed, calibration, response, replica and the three headroom decks) and the stability deck at the four corners, and the comparator fault's system decks at the four corners, the three that had failed among them. Each was run alone with the kit's .spiceinit, its analysis replaced by an operating point. Why sparse 1.3 fails there is not found; the review's R41 (stops at the isolated wells' junctions) stays open for the conveyor issue.
