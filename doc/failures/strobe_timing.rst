Comparator strobed before its preamp has settled
================================================

With the replica's output steady (note on the replica's output ringing), the calibration at tt chose a code where
the replica's Rx from an operating point was 3377 ohm against R_sc/4 = 3511 ohm. The hold-edge residual (1.5 mV of
140) explains about 1 % of it.

A development deck of the system bench's harness with the logic replaced by fixed levels (seg 1, ph_en high, tt,
commit 56bbbec) held the code at 24 and at 30 and recorded the comparator's nodes. At code 30 the held difference
(top against VCMD) was +4.6 mV, at code 24 +0.4 mV, and the comparator decided the same way at both. The preamp's
output was +25 and +87 mV at the strobe, where its gain of about -15 gives -69 and -6 mV for those inputs: it
crossed zero at a held difference of about +6.2 mV. The comparator bench alone trips at -0.01 mV, so the offset
comes from the timing, not from the devices.

Cause
-----

sc_res raised the strobe at the start of phase 2, less than 1 ns after the hold edge. During phase 1 top ramps by
about 1.1 mV/ns as the replica charges Csw and Cavg, from about 60 mV below VCMD, and the preamp's output, with a
time constant of about 7 ns, lags the ramp. At the strobe it still lagged by about 6 ns, about 6 mV at the input,
so the loop settled where the replica's current was about 4 % too large and f0 read that much higher. The
comparator bench strobes 5 ns after the hold edge on a flat input, so it did not show the offset (its slope segment
read 2.4 mV at 0.75 mV/ns).

The preamp's time constant was mostly the gate of the latch's input stage (xqip and xqin, 8/2 um with two fingers
each) on the preamp's 75 kohm loads.

Attempts
--------

1. The strobe as phase 2 and a copy of it delayed by an rppd and cap_cmim time constant of about 29 ns, so that it
   rose about 23 ns after the hold edge and still fell with phase 2. In the fixed-code deck the preamp settled on
   the held value (-67 mV at +4.6 mV held) and the decision turned over. The system bench at ss_hot chose code 103
   instead of 117 and gave 4.72 MHz instead of 4.88. But the calibration transient stopped with "timestep too
   small" at ss_cold (1.832 us) and, with three inverters squaring the delayed edge, at ff_cold (3.820 us), each
   about 20 ns after a clock's falling edge, as the latch regenerated in an otherwise quiet stretch of phase 2
   where the time steps had grown to 2.5 ns (note on the stalls at regenerative edges). A maximum step of 1 ns
   moved the stalls (ss_cold 1.828 us, ff_cold 0.624 us) without removing them, and a strobe driver with a slow
   edge stopped ff_cold at 1.921 us. Not kept.
2. Kept: the latch's input pair at a quarter of its gate area with the same W/L (4/1 um, one finger), which
   brings the preamp's time constant to a few ns, and the strobe taken from phase 2 after the non-overlap delay
   (p2d), about 3 ns later than before, so that the latch still regenerates next to the phase edges while the steps
   are short (see operating points below). The input pair's offset, 3.2 mV of sigma, is divided by the preamp's
   gain of 15. The comparator bench's slope segment now reads 1.12 mV (2.4 before), its trip point -0.006 mV. The system bench (signoff sim on
   the tree of commit 1f177cc) gave:

   .. list-table::
      :header-rows: 1

      * - corner
        - seg, code
        - replica Rx (ohm)
        - f0 (MHz)
        - before (code, f0)
      * - tt
        - 1, 25
        - 3459
        - 4.561
        - 30, 4.675
      * - ss_hot
        - 1, 104
        - 3151
        - 4.731
        - 117, 4.881
      * - ss_cold
        - 1, 23
        - 3132
        - 4.589
        - 28, 4.705
      * - ff_cold
        - 0, 30
        - 3854
        - 4.635
        - 36, 4.761

   At tt the replica's Rx now sits 1.5 % below R_sc/4, of which the hold-edge residual (1.15 mV) is about 0.8 %.
   The signoff run of commit 8ccf976, with the comparator at rest while ph_en is low (below) and the two-cell
   replica (note on f0 over mismatch), chose the same codes within one and gave f0 within 0.012 MHz.
   f0 reads lower at every corner because the calibration no longer hides part of the core's own shortfall (note
   on f0 after calibration).

Operating points
----------------

With the strobe from p2d alone, the headroom deck at ss_hot and the untrimmed deck of mismatch sample 6 at tt found
no operating point except through ngspice's transient op, which the benches refuse. In the logs of the whole
circuit's decks that were read (headroom, untrimmed and calibration decks), gmin stepping had failed and source
stepping had found the solution, before this change as well. The comparator is the likely cause: while ph_en is
low, phase 2 and the strobe stay high, and the latch sits with no input, so it has a symmetric solution besides the
two decided ones. Holding the latch in reset while ph_en is low left the set-reset latch after it with set and
reset both low, still two solutions, and the calibration deck's operating point at ff_cold failed as well.

The strobe is now the nand of p2d and ph_en (level shifted, ena), so the latch rests in reset while ph_en is low,
and ena also holds the set-reset latch's reset input high through a nand, so its output is low. Set's buffer is
the same nand with its input tied high, which keeps the loads on the two latch nodes equal. Dynamic gmin stepping
then completes in the decks that had failed (the untrimmed deck of sample 6, the calibration deck at ff_cold).
While ph_en is high the comparator works as before.
