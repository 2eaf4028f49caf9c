Input noise above its limit after the strobe fix
================================================

The noise row (input-referred, 10 kHz to 5 MHz at the LP output, tt) read 118.8 uVrms against 120 at commit 56bbbec,
after the mirrors were made longer and larger and C1 and C2 were raised to 5 and 12 units (R15). With the comparator
strobed after its preamp has settled (note on the strobe timing), the noise bench gives 120.6 uVrms (signoff run of
commit 8ccf976).

Cause
-----

The noise bench calibrates first and then runs .noise at the code that the search chose. The comparator's dynamic
offset had made the search choose about 4 % more bias current than the balance equation asks for, so the conveyors
ran at a higher gm than their design point. At the code that the search now chooses (seg 1, code 25 instead of 30
at tt) the thermal noise of the conveyors and mirrors is higher, and the row's margin of 1.2 uVrms is gone.

The figure that meets the row at the bias of the design equation has not been found yet. The issue's fix for a
thermal part that still misses, C1 and C2 raised at the same f0 with the power that is left (4.89 mW at tt against
6), moves the core's capacitor array, Csw's balance equation and the drawn leaf, and is not built. The row stays in
signoff/pending.
