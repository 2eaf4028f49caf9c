The model's conveyors against the drawn ones
============================================

The model takes each conveyor's lag from a block run of cc1, cc2 and cc3, and at first the block run held the plain schematics. At tt the model's f0 came out 2.1 % above the extracted core's at the same code, with the magnitudes of LP and BP matching within 0.5 % and the transistors' outputs lagging 3 degrees more at 5 MHz. An open-loop run of the extracted leaf itself (n2 driven, n1 held) gave 4.11 degrees of lag from n2 to LP where the schematic gave 3.45 degrees, so the wiring of the drawn leaf adds about 0.5 to 0.7 degrees an output.

Adding the extracted capacitors of the conveyors' own nets to the schematic block then overshot, to 4.5 degrees, and read f0 0.3 % low with Q 2.6 % high. The kit's device model adds its own estimate of contact and overlap capacitance for a schematic device (pre_layout=1), which the extraction replaces by the wiring that it finds, so the block counted that capacitance twice. The block run now holds the conveyors as the leaf draws them: the schematic devices with pre_layout=0, as the extraction writes them, and the capacitors that the extraction finds on each conveyor's nets, each to the node that the block gives the net it couples to. cc2's lag from n2 to LP is then 3.97 degrees against the leaf's 4.11.

A last 1.1 % came from the block's bias. Each bias source had the 10 Mohm shunt of the bench's IREF source, which at the diode's 2.3 V took 0.23 uA beside the 10.6 uA that the DAC's law gives. The law already holds the DAC's output conductance at that diode's voltage, so the shunt is gone. The model then agrees with the extracted core within 0.2 % at every corner.
