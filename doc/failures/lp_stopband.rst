LP stopband above the two-pole response
=======================================

The first cut cancelled the loop's excess phase with a resistor in series with C2, which put a zero into LP (n2 is the LP node). The resistor is gone. The flipped-follower mirrors leave about 1.9 degrees of lag from each conveyor's X current to its outputs at 5 MHz, and C2/C1 = 2.4 takes up the rest of the Q lift. The biquad bench at tt, with an ideal VCM and ideal bias currents, gives LP at 30 MHz of -30.2 dB against -31.1 dB for the two-pole response.

The whole circuit still gives -28.2 dB at tt and -28.7 dB at ss_hot. At 30 MHz, VCM carries 7.5 mV for each volt at VIN, and x2 follows it (8.4 mV) because its ground buffer holds it at VCM, while n2 carries 31 mV. LP is (n2 - x2)/Rx, so VCM's movement appears in LP at about a quarter of the wanted signal. VCM moves because VIN's input current (about 31 uA for each volt at 30 MHz, into the well junctions and bias source drains on cc1's Y side) returns through the bench's source to VCM, whose 22 pF gives about 240 ohm there. Without VIN's two well junctions, VCM carried 5.8 mV and LP was -28.6 dB, so the wells are only part of the input current.

The remaining gap needs VCM stiffer at 30 MHz or less input capacitance at VIN. Both are open. The figures come from the response deck of the system bench at tt, run again with the node voltages printed, on the schematic of this branch with the replica and Csw that the conveyor change needs.
