Digits of the capacitance probe
===============================

The core bench first held n1 (or n2) with an AC source through 1 F and took the capacitance from the imaginary part of that source's current. Across corners the figures repeated to six digits where they should not (c_n1_seg1_ff was 398.67 at both tt and ss_cold, and a later run gave 394.159 for n1 at tt and for n2 at ff_cold). The node's admittance (about 1e-5 S) was solved beside the 3e7 S of the coupling capacitor, so double precision left only about three digits in the probe current.

A smaller coupling capacitor (1 nF) fixed the digits but no longer held the other node, so the loop through cc3 and cc2 partly closed and n1 read 368 fF instead of 424 fF. The bench now drives the node under test with an AC test current and reads its voltage, while the other node is still held through 1 F. At tt this gives 423.95 fF on n1 against 424.16 fF from the first method, so the earlier figures were right to within the lost digits.
