Input noise above its limit after the strobe fix
================================================

The noise row (input-referred, 10 kHz to 5 MHz at the LP output, tt) read 118.8 uVrms against 120 at commit 56bbbec,
after the mirrors were made longer and larger and C1 and C2 were raised to 5 and 12 units (R15). With the comparator
strobed after its preamp has settled (note on the strobe timing), the noise bench gave 120.6 uVrms (signoff run of
commit 8ccf976).

Cause
-----

The noise bench calibrates first and then runs .noise at the code that the search chose. The comparator's dynamic
offset had made the search choose about 4 % more bias current than the balance equation asks for, so the conveyors
ran at a higher gm than their design point. At the code that the search now chooses (seg 1, code 25 instead of 30
at tt) the conveyors' and mirrors' noise is higher, and the row's margin of 1.2 uVrms was gone.

A development run of the noise deck at that point, with ten points a decade and the output noise of each device
integrated from 10 kHz to 5 MHz at the LP output, gave 80.8 % from the drawn core (spread over its mirror and input
devices, none above 2.5 %), 8.2 % from cc3's ground buffer and 6.1 % from cc2's, and 13 % of the total was 1/f noise.
The ground buffer's error-amplifier pair (xi1, xi2) is sized for weak inversion, where its gm, and so its thermal
noise voltage, follows its current rather than its size.

Fix
---

The ground buffer's tail is now two conveyor units a side instead of one (xnt), with its mirror loads twice as wide,
so the pair's gm doubles and its thermal noise power at X halves. Its compensation capacitor is 12 um square instead of
5, which leaves a least phase margin of 47.6 degrees at tt and ff_cold (50.2 and 49.7 before); with a 7.1 um square
it was 45.2 degrees at tt. The noise bench then gave 118.1 uVrms at tt at the same seg and code (signoff sim on the
tree of commit 9e0f729), and power at tt rose from 4.89 to 5.28 mW. The change sits outside the drawn leaf, so the
layout is unchanged. The same cell serves the replica's X (xgr).

At the crossings of the ranges the change has a cost that is not mended yet (runs at the crossings): the replica's
residual rose from 0.08 to 0.72 mV at ss_cold_high and from 0.22 to 0.54 mV at ff_wcs_cold, and the system bench at
ff_hot_low stopped on a timestep at a comparator decision, where it had run through before.
