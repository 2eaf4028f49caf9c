f0 after calibration below its window
=====================================

The loop sets the replica's Rx to R_sc/4, so f0 follows 4 fclk Csw / (2π sqrt(C1 C2)) only as far as the core's Rx equals the replica's and n1 and n2 carry C1 and C2 alone. Neither holds yet, and f0 misses 4.85 MHz at tt. Three attempts are recorded here.

Attempt 1, the first cut, raised Csw from 4.44 to 4.80 pF to centre f0 at tt. The error that it hid does not follow the capacitor corner, and ff_cold gave 4.69 MHz. The trim was removed (see the note on charge injection).

Attempt 2 returned Csw to 4.44 pF, the balance equation's value, after the comparator was moved to the sampled plate and the replica's X was made quiet between edges (notes on the sampled node and on the replica's kick). With the first cut's conveyors the system bench gave 4.70 MHz at tt, 4.96 at ss_hot, 4.83 at ss_cold and 4.58 at ff_cold (commit 770098c on its own branch). The replica then balanced within 0.4 % of R_sc/4 at tt, so the error sat between the replica and the core.

Attempt 3 brought the flipped-follower conveyors, C1 and C2 of 5 and 12 units of 1.11 pF, and the drawn core, simulated extracted. Csw is 7.10 pF, the balance equation's value with the extracted node capacitance besides C1 and C2 (394 fF on n1 and 411 fF on n2 at tt, seg 1, from the core bench). The system bench gave 4.79 MHz at tt, 4.87 at ss_hot and 5.00 at ff_cold with the replica's regulated quarter output. With the quarter output built as plain copies like cc2's outputs, it gave 4.68, 4.87, 4.71 (ss_cold) and 4.74 MHz, so the regulated output was kept.

The conveyor block benches show what is left. The core's f0 sits about 6 % below 1/(2π Rx sqrt(C1 C2)) at the Rx that a probe measures, of which the non-cmim share of n1 and n2 explains 2.7 %, and the replica's large-signal Rx at Vd of about 140 mV differs from the core's small-signal Rx by -3.2 to +0.8 % over the corners. Both belong to the class-AB input's N and P balance over temperature, which is not finished. The figures of attempt 3 come from the system bench run with signoff sim at each corner on the tree of this note's commit and the one before it.
