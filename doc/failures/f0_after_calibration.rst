f0 after calibration below its window
=====================================

The loop sets the replica's Rx to R_sc/4, so f0 follows 4 fclk Csw / (2π sqrt(C1 C2)) only as far as the core's Rx equals the replica's and n1 and n2 carry C1 and C2 alone. Neither holds yet, and f0 misses 4.85 MHz at tt. Three attempts are recorded here.

Attempt 1, the first cut, raised Csw from 4.44 to 4.80 pF to centre f0 at tt. The error that it hid does not follow the capacitor corner, and ff_cold gave 4.69 MHz. The trim was removed (see the note on charge injection).

Attempt 2 returned Csw to 4.44 pF, the balance equation's value, after the comparator was moved to the sampled plate and the replica's X was made quiet between edges (notes on the sampled node and on the replica's kick). With the first cut's conveyors the system bench gave 4.70 MHz at tt, 4.96 at ss_hot, 4.83 at ss_cold and 4.58 at ff_cold (commit 770098c on its own branch). The replica then balanced within 0.4 % of R_sc/4 at tt, so the error sat between the replica and the core.

Attempt 3 brought the flipped-follower conveyors, C1 and C2 of 5 and 12 units of 1.11 pF, and the drawn core, simulated extracted. Csw is 7.10 pF, the balance equation's value with the extracted node capacitance besides C1 and C2 (394 fF on n1 and 411 fF on n2 at tt, seg 1, from the core bench). The system bench gave 4.79 MHz at tt, 4.87 at ss_hot and 5.00 at ff_cold with the replica's regulated quarter output. With the quarter output built as plain copies like cc2's outputs, it gave 4.68, 4.87, 4.71 (ss_cold) and 4.74 MHz, so the regulated output was kept.

The conveyor block benches show what is left. The core's f0 sits about 6 % below 1/(2π Rx sqrt(C1 C2)) at the Rx that a probe measures, of which the non-cmim share of n1 and n2 explains 2.7 %, and the replica's large-signal Rx at Vd of about 140 mV differs from the core's small-signal Rx by -3.2 to +0.8 % over the corners. Both belong to the class-AB input's N and P balance over temperature, which is not finished. The figures of attempt 3 come from the system bench run with signoff sim at each corner on the tree of this note's commit and the one before it.

Where the shortfall sits (after attempt 3)
------------------------------------------

Looking for the cause of the spread over mismatch found that the replica's PMOS output cascode rang at 50 MHz (note
on the replica's output ringing). The ringing raised the current that the calibration settled on by about 3.5 %, and
so hid part of the shortfall. Csw is now 7.14 pF with top's junctions, the balance equation's value for the
present 418 and 433 fF on n1 and n2 (it was 7.10 pF, for the 394 and 411 fF of an earlier core). With the loop stable, the system bench gave 4.68 MHz at tt, 4.88 at ss_hot, 4.71 at
ss_cold and 4.76 at ff_cold (commit 15f2baa). Development decks at tt, seg 1, with the biquad biased by ideal 12 uA
sources (the schematic core), then split the rest:

- The node equations hold. Taking V(n1), V(n2) and VIN from an AC run at 1, 3 and 5 MHz and solving
  C1 dV1/dt = -ix1 - ix2 and C2 dV2/dt = ix3 for the conveyors' Rx gives 3304, 3315 and 3303 ohm (with the core
  bench's 418 and 433 fF beside C1 and C2), consistent within 0.7 % between pairs of frequencies, against 3346 to
  3384 ohm from a probe conveyor at the same bias. The loop's own natural frequency there is 5.29 MHz.
- The outputs lag. LP against V(n2) is -3.1 degrees at 5 MHz, BP against V(n1) -2.9 degrees, and cc3's transfer
  from n1 to n2 -3.4 degrees: each conveyor's Rx (-1.2 degrees), its mirror (-1.85 degrees direct, -2.4 degrees
  folded) and the output load (0.9 degrees). Because Im(D) is about 1.35 at 5 MHz with Q near 0.7, a few degrees of
  lag move Re(D) as much as a shift of f0 by several per cent, and the two-pole fit of LP and BP, which is how the
  specification defines f0, returns 4.79 MHz at the probe's 3400 ohm where the node equations give about 5.2 MHz.
  At tt in the system bench the fit reads 4.68 MHz where the loop's natural frequency at the calibrated bias,
  scaled from the 12 uA run by the square root of the bias current, is about 5.16 MHz: a bias of about -9 %.
- The replica still sits low: at the calibrated code its Rx from an operating point is 3377 ohm against
  R_sc/4 = 3511 ohm. About 1 % of this is the hold-edge residual (1.5 mV); most of the rest is the comparator's strobe, which comes before its preamp has settled (note on the strobe timing). Both make f0 read higher, so the core's own shortfall is larger than the figures show.

With the comparator deciding after its preamp has settled (note on the strobe timing), the replica's Rx at the
chosen code is 3457 ohm at tt against 3511, and the signoff run of commit 8ccf976 gave 4.561 MHz at tt, 4.743 at
ss_hot, 4.589 at ss_cold and 4.635 at ff_cold. These figures carry the core's own shortfall, less the 1.5 % that
the replica still sits low.

So the next step is the excess phase of the outputs and of the loop, not Csw or C1 and C2: moving them would hide
the lag in the fitted f0 instead of removing it. The response error (function, function_tt) comes from the same lag.
