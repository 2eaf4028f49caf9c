Calibration transient stalled at regenerative edges
===================================================

The system bench at ff_cold on main (8733312) stopped at 1.20701 us with "timestep too small", naming an isolation diode of cc1's input well. That is 6 ns after the clock's falling edge, when the comparator's latch decides. The named diode is only the first device that ngspice lists once the whole circuit diverges.

Two more stalls came up while the calibration path was reworked, each at a regenerative edge:

- a latch input stage with a tail of 2/8 um, at ss_cold, 2.713 us: the latch of a clear 10 mV decision began to regenerate about 8 ns after the strobe, when the steps had grown to 1.5 ns. The strobe, strobe_b, set, reset and q_b nodes rang by about 1 mV from step to step under trapezoidal integration.
- the DAC reference at 121 units (5dadc57), at ff_cold, 2.30068 us: 0.7 ns into the clock's falling edge, as the clock level shifter began to flip. Its node nb, held by nothing while xna turns off and xpb is still off, was pulled 74 mV below VSS through xna's gate.

Cause
-----

The comparator's latch and integrator nodes carried device capacitance only, and its tail was switched by the strobe, so int_tail stepped by more than a volt at every decision and the integrator started from that step. A latch that regenerates faster than anything around it, or late and abruptly, leaves Newton no good starting point once a step is rejected. The level shifter's stall shows that the comparator is not the only such edge. Whether a run meets one depends on where its steps fall, so a small change anywhere can move a stall or remove it.

Fix
---

- Every internal node of the comparator, sc_res, lshift, bias_dac and ccr carries an estimated wire load of 1 to 10 fF as a plain capacitor.
- The tail of the latch input stage conducts all the time, and only the reset switches follow the strobe. int_p and int_n start from their reset level, and the latch regenerates within a few ns of the strobe, while the steps are still short.
- The track-and-hold uses small complementary switches, so the hold edge moves the held nodes and top by a few mV at most.

The options in signoff/ganta.toml were not changed. With these changes (commit 770098c) the system bench finished in its first integration method in every run made: tt, ss_hot, ss_cold and ff_cold, mismatch samples 1 to 4 at tt, and the four crossings (ss_cold_high, ff_hot_low, ss_bcs_hot, ff_wcs_cold). The clock level shifter's flip has not been made gentler yet, so the stall at 2.30068 us is recorded as open.
