Replica's cascode amplifiers out of saturation at ss_hot
========================================================

The system bench at ss_hot gave a least saturation margin of -231 mV, in xbt, the tail of the amplifier that regulates the replica's NMOS output cascode. An operating point of the whole schematic at ss_hot, seg 1, code 116 (a deck of the system bench's harness, run through signoff sim at ss_hot) showed the cause: xbt and xat, the two amplifier tails, and xal3, the load of the PMOS amplifier's gain stage, were copies of the vbp and vbn diodes. Those diodes are 0.3 um wide and set the conveyors' cascode gates, so by design they run at a large overdrive (vbp at 0.90 V, 2.1 V below VDDA at 3.0 V). A copy of them needs about 1.3 V of drain voltage, which xbt did not have (1.34 V of bt's 2.33 V was the pair's gate-source voltage above d4), and xal3 only just had (gp sits 0.76 V above VSS, margin -24 mV at the mid point).

Attempts, each run with the system bench at the four corners and the stability bench at the four corners and the four crossings:

1. xbt, xat and xal3 as half units of the conveyors' own mirror gates (ib for xbt, nb for xat and xal3), commit 84e1642. Every device of the replica had at least 54 mV at ss_hot, and the least margin of the whole circuit moved into cc2's xpa (-8.0 mV at code 118). But the operating point was then found only by ngspice's transient op at ff_cold, seg 0, code 127 (stability bench), where the pseudo-transient stopped with the PMOS cascode's drain 46 mV off its target and the phase margins read 88 degrees, and at ss_cold in the system bench's untrimmed AC run. The code at ss_hot rose to 118, leaving 9 codes to the end of the range.
2. xat and xal3 as quarter units of nb, xbt as in 1: ff_cold, seg 0, code 127 converged by gmin stepping, but the untrimmed point at ss_cold still needed the transient op.
3. xbt alone as a half unit of ib, xat and xal3 left as copies of vbn: kept. Every operating point of the system and stability benches at the four corners and the four crossings converged by gmin stepping. The least margin at ss_hot is now xal3's, -25 mV at the positive peak, against -231 mV before; headroom stays in signoff/pending with that figure.

The benches now stop when an operating point comes only from the transient op (benches/ganta_bench.py, tested in tests/test_bench_log.py), because attempt 1's stability figure of 88 degrees was taken from such a point without a word.
