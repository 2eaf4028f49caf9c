Calibration transient too slow, and stalled at comparator decisions
=====================================================================

The first cut's calibration transient ran a fixed 6.8 us with gear integration and took about 7 minutes at tt, and each of the six whole-circuit benches ran its own. CI took 91 minutes on 8 cores. One mismatch sample stopped with "timestep too small", naming an isolbox diode of cc1's input well, and was run again with trapezoidal integration. On a busy machine that retry passed the bench's 30 minutes.

Cause
-----

Development decks of the whole circuit, with ``rusage all`` and every node saved, were read step by step.

- About 80 % of the 490 time points in a clock cycle lie within 6 ns of the two clock edges, where the clock level shifter, the phase generator, the switch drivers, the track-and-holds and the latch switch in turn. With the clock running and the phases stopped, the clock level shifter alone cost about 500 Newton iterations a cycle, and the comparator about 400.
- Device evaluation was 80 % of the run time. The biquad's conveyors, idle while the search runs, are half of the devices.
- The d_cosim bridge added no time points of its own. A held-code deck needed about as many iterations over the same 1.6 us as the deck with sar_cal in d_cosim (29103 against 26083).
- The stall is not in the well diodes. Every stall that was traced (sample 1 at 4.012 us, ff_cold 7 ns after DONE) fell on a regeneration or reset of the comparator's latch, at a held difference of about 1 mV. ngspice names the first junction diode whose voltage limiting fires once the Newton iterates of the whole circuit diverge at a very small step, and the isolbox of cc1's input slice is the first one in the netlist. The same decks stalled or passed as gmin, abstol, chgtol and the integration method changed, with the sparse 1.3 solver. With KLU and trapezoidal integration, no deck stalled (the four corners and four mismatch samples, sample 1 among them). Gear with KLU still stalled.

Fix
---

- One calibration per bench. The headroom and replica figures come from the system bench, and the stability bench runs AC alone at the ends of both seg ranges.
- The transient halts when DONE rises and runs 400 ns more, for the power and settling figures. The THD tone starts after the latest DONE that the cal_cycles row allows and is measured over one period after 1 us of settling.
- Trapezoidal integration with KLU in the calibration transient. KLU stays off in .noise.
- chgtol 3e-14 and gmin 1e-14. The calibration at tt chose code 93 with chgtol 1e-14 and with 3e-14, and code 91 with 1e-13, so 1e-13 was not taken. In a 1.6 us held-code run at tt (code 93) with these settings, the held comparator difference stayed within 0.09 mV of a run at reltol 1e-5, about 0.06 % of f0.

The figures above come from development runs of the first-cut schematic, made with ngspice on decks copied from signoff sim runs. Their decks were not kept.
