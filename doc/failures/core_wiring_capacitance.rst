Wiring capacitance on n1 and n2
===============================

The first leaf that passed DRC and LVS had its port channel and the capacitor array above the conveyors. The core bench (signoff sim of signoff/ganta_core.toml, bench core, tt, extracted) read 535 fF on n1 and 475 fF on n2 besides C1 and C2 at seg 0, against 257 fF and 199 fF for the schematic with the drawn well junctions. Magic's netlist held 267 fF of wiring capacitance on n1. Each X or Y terminal of a conveyor cost about 50 fF, because its trunk ran from the well rows at the bottom of the conveyor through all the mirror rows to the channel at the top, and the capacitor array added about 120 fF on each node, mostly from TopMetal2 gap tracks that ran the full height of the array past plates of the other net and the dummies. A long TopMetal2 return on the far side of the array added to n2.

The port channel and the capacitor array now lie below the conveyors, so that the well rows of every cc_core face the channel and their trunks are a few micrometres long. Both capacitor buses sit on the side of the array that faces the channel (n1 on TopMetal1, n2 on TopMetal2), each gap track stops at the last tab that it serves, and unused gaps are left empty. The clamps xcl1 and xcl3, whose sources are on Y, moved into the rows next to the wells. Wiring on n1 fell to 202 fF and the bench read 480 fF on n1 and 441 fF on n2 at tt, seg 0.

Magic's netlist then showed n1 coupled to LP, n2 and the bias nets by 10 to 30 fF each, where Metal4 trunks and the port channel's tracks ran side by side at 0.3 um spacing. Those nets are low impedances in the bench and in the filter, so the coupling counts as capacitance on n1. Trunks and port tracks now have a 1.2 um pitch. The bench then read 429 fF on n1 and 400 fF on n2 (tt, seg 0), with 162 fF of wiring on n1.

A cc_core drawn narrower, with eight rows instead of six so that M1 and M2 sat 12 um apart instead of 29 um, read 530 fF on n1 and 490 fF on n2. Its trunks ran closer together and coupled n1 to ib1 and to cc3's nb by about 20 fF each, so the six-row core was kept.

These figures predate a later change of cc_core's input diode. With it, and with n-wells drawn 0.62 um around their devices, the bench reads 424 fF on n1 and 399 fF on n2 at tt, seg 0. They are still above the 3.5 % of C1 that the review allows on n1, because of the devices and wells of three conveyor terminals. That share is set by the conveyors' sizes, not by the drawing.
