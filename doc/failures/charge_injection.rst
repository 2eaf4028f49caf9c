Calibration landed 7 % low
==========================

The first whole-circuit run at tt chose seg 0 and code 67 and gave f0 = 4.65 MHz. The replica alone, with S held at VCMD, reaches Rx = R_sc/4 near code 90, so the loop balanced at too little replica current.

A transient at held codes showed the cause. Each cycle, the S switch of sc_res and the track-and-hold switch on S open within a nanosecond of each other, and the charge they inject into S acts as a current that the replica need not supply. The held difference also came out about 3.7 mV above the true end-of-phase-1 value of S - VCMD, because the comparator's matching capacitor on VCMD was sized for Cavg = Csw while sc_res uses Cavg = 2 pF. Together these set the balance about 14 % low in replica current.

Csw was raised from 4.44 pF to 4.80 pF, which centres the calibrated f0 at tt (system bench, tt: code 92, f0 = 5.02 MHz). This trims a systematic error instead of removing it, so its spread over the corners shows in the f0 row. Removing it at the cause, with bottom-plate switching of Csw and switches of equal charge on both inputs of the comparator, is left for the corner work.

The held-code transient and the first whole-circuit run are development runs of the schematic at tt, made with signoff sim. The code 92 result is the system bench at tt after the change.
