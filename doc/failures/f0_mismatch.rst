f0 over mismatch spread wider than its budget
=============================================

The architecture's budget for f0 over mismatch at tt is a sigma of 1.5 % (comparator 0.5, replica against the core's
gm 0.8, the core's mirror gains 0.8, bias copies 0.5, capacitors 0.1). The clean-clone CI run of commit dc68b42 gave a
sigma of 3.5 % over the 16 samples, lowest 4.454 MHz.

Where the spread comes from
---------------------------

Two development runs, both at tt:

- The core alone, biased from a probe conveyor (a copy of cc2's input with its ground buffer) that stands in for the
  replica: the biquad_ac deck with 16 mismatch samples (signoff sim with a development configuration that added it; the
  deck now runs with make core-ac) gave a sigma of 1.73 % for f0 (4.651 to 4.915 MHz). This holds the core's mirrors, its input slices and the probe.
- The replica alone: an operating-point deck of the system bench's replica (seg 1, code 36, Vd = 141 mV) with a
  0 V source in series with each gate, stepped to 1 mV one at a time, gave the change of the quarter output's current
  for each device. Multiplied by the kit's mismatch of the threshold (7 mV um for the hv NMOS, 4.5 mV um for the hv
  PMOS, over the square root of the gate area) they give a sigma of 3.56 % for the replica's Rx: xon 1.82 %, xop
  1.49 %, xn4d 0.92 %, xp2d 0.75 %, each of the four M1 and M2 input devices 1.08 to 1.18 %, the bias copies of
  cc_core 0.1 to 0.36 %. The quarter output's copies are single fingers of 1.5 and 1.54 um2.

So the replica, which the budget gives 0.8 %, is the largest part, and within it the quarter output's copies.

Attempts
--------

1. The replica's mirror diodes and its quarter-output copies three times longer at the same W/L (xp2d 23.1/2.4 um
   with 12 fingers, xop three of them; xn4d 18/3 um with 12 fingers, xon three of them). The current's spread of a
   copy goes as 1/L at a given current and overdrive, so their share falls threefold; the replica's current at a
   fixed Vd moved by -0.04 %. The system bench over 16 samples (signoff sim, tt, the tree of commit 189925e with this
   change alone, not committed on its own) gave a sigma of 2.77 % over 14 samples, mean 4.81 MHz, lowest 4.525 MHz (sample 12). Two samples
   stopped because the headroom deck's operating point at VIN = VCM + 0.2 V came only from the transient op; the
   peaks are now reached from VCM in four DC steps, which gave the same margins within 0.04 mV on a sample that
   converged both ways.
2. The same with the replica's output no longer ringing (note on the replica's output ringing), Csw at the balance
   equation's value and a wire load on the new node (signoff run signoff/ganta.toml, commit 56bbbec): sigma 3.2 %
   over all 16 samples, mean 4.67 MHz, lowest 4.408 MHz (sample 12), every sample at seg 1, codes 18 to 41. The
   nulling resistor added one more device with its own mismatch draws, so each sample after it draws other values
   than in attempt 1; the two sigmas compare as figures of two sets of 16 (14) samples, not sample by sample.
3. The replica as two cc_core cells in parallel (Y, X, d2 and d4 shared), so that the offsets of the input devices
   average over two cells. ibr carries two DAC units from a fifth copy in bias_dac, one into each cell's bias diode.
   The mirror diodes xp2d and xn4d have 24 fingers and their half-unit sources are doubled, so every device of a cell
   runs at the core's density. The output is still three fingers of each diode, now one eighth of the pair's current,
   which is a quarter of one cell's. S therefore receives the same current at the same Vd, and Rx of one cell is
   matched to R_sc/4 as before. The system bench over 16 samples (signoff sim, tt, the tree of this change) gave a
   sigma of 2.27 % over 15 samples, mean 4.671 MHz, lowest 4.503 MHz (sample 5), every sample at seg 1, codes 26 to
   40, 9 of 15 below 4.70 MHz. Sample 8 stopped because the operating point of the untrimmed response deck came only
   from the transient op. Its calibration and its response at the calibrated point had run (seg 1, code 31, f0 of
   4.684 MHz by the same fit), so the 16 samples give a sigma of 2.20 %.

   Without wire loads on the replica cells' bias nodes (nb, vbp and vbn of each cell), samples 2 and 11 stopped on a
   timestep too small in the calibration transient, at 4.309 and 5.209 us, about 8 ns after a falling clock edge.
   The same two decks ran through with the loads, and the other samples gave the same codes and f0 to five digits.

   At the four corners the system bench gave the same seg and code as attempt 2 within one code (tt 1, 31; ss_hot
   1, 117; ss_cold 1, 29; ff_cold 0, 36) and f0 of 4.698, 4.881, 4.728 and 4.761 MHz. The replica's ground buffer
   now sinks twice the X current. Its loop has 53 to 72 degrees of margin at the ends of both seg ranges (stability
   bench), and the least saturation margin moved by less than 2 mV at every corner. The replica's residual fell from
   1.51, 1.62 and 1.94 mV to 1.18, 1.19 and 1.16 mV at tt, ss_hot and ss_cold. At ff_cold it rose from 0.25 to
   0.62 mV, above the row's 0.4 mV, because X recovers more slowly from the phase 2 edge. Power at tt rose from
   4.52 to 4.95 mW, from the second cell's bias and the doubled X current.

With the comparator strobed after its preamp has settled (note on the strobe timing) and the two-cell replica, the
signoff run of commit 8ccf976 gave all 16 samples: sigma 2.23 %, mean 4.546 MHz, lowest 4.387 MHz (sample 5),
highest 4.695 MHz, every sample at seg 1, codes 20 to 32. The mean fell with f0 at tt (4.561 MHz), because the
calibration no longer chooses a bias about 4 % high, and every sample stays below the row's floor of 4.70 MHz. The
signoff run of commit ff0f16f, with the ground buffer's larger tail current (note on the noise), gave sigma 2.23 %,
mean 4.542 MHz, lowest 4.383 MHz (sample 5) and highest 4.690 MHz, with codes 20 to 32 as before.

The spread is now about 2.2 %, still above the 1.5 % budget. What is left of the replica's share comes from its
remaining input devices and output copies, and the core alone gave 1.73 % in the development run above. Larger M1 and
M2 in every conveyor would halve the input slices' share again, but add capacitance on n1 and n2 and move the
translinear gate node's pole. That is not built yet.

While f0 itself sits below 4.85 MHz at tt (note on f0 after calibration), the row's floor of 4.70 MHz is missed by
the mean as well as by the spread.
