Mirror gain and excess phase
============================

With plain 0.5 um mirrors the conveyors' output copies ran at 0.8 V more drain voltage than their diodes. The calibrated f0 depends on the product of the two in-loop mirror gains, while the replica's quarter output is cascoded, so the core and the replica disagreed by several percent. Every mirror is now a high-swing cascode, with its diode side cascoded too, biased from a quarter unit of the conveyor's own bias.

The loop through cc3 and cc2 still has about 10 degrees of excess phase at 5 MHz from the mirrors, the translinear gate nodes and the ground buffers. That raised Q by about 15 %. A C2/C1 ratio of 2.62 brought Q back, but it also raised the BP gain by the same ratio, which counts against the response error. A resistor in series with C2 (rppd, about 0.7 kohm) gives a zero that cancels the excess phase, so C2/C1 is back at 2 and the BP gain is right. C1 and C2 were then set for 5 MHz at the bias that calibration chooses, with the well junctions on n1 and n2 in the netlist.

The figures in this note come from development runs of the schematic, made with signoff sim while the block was designed. Their decks were not kept.
