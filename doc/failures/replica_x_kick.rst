Replica's x still kicked at the hold edge
=========================================

The residual of the replica's Vd (its mean over the last decision's cycle against its value at the hold edge) must stay within 0.4 mV. The first cut kicked x by +90 and -80 mV at the phase edges. Three attempts are recorded here, and the limit is not met yet.

Attempt 1 (commit a805e8b) removed the large sources. The comparator holds top through complementary switches of 3 um, the switches of sc_res have equal nmos and pmos widths, and the comparator's 4.4 pF on VCMD is gone. Between edges x now stays within 0.2 mV of its mean, and each edge leaves a spike of 10 to 20 mV that settles within about 2 ns. The system bench gave 3.26 mV at tt, 2.84 mV at ff_cold and 2.48 mV at ss_hot. The whole residual comes from the hold edge itself: the pmos half of the track-and-hold turns off one gate before the nmos half, and its charge has moved x by about 3 mV when hold crosses mid-supply. Taken 0.5 ns before that crossing, the residual was -0.12 mV at tt and -0.33 mV at ff_cold in the same runs. At commit 770098c, with the final DAC reference, the system bench gave the figures below.

=========  ===============  =======================
corner     residual (mV)    0.5 ns before edge (mV)
=========  ===============  =======================
tt         3.27             -0.13
ss_hot     2.53             -0.30
ss_cold    2.15             -0.20
ff_cold    2.96             -0.35
=========  ===============  =======================

Attempt 2 delayed the S switch by two slow gates behind the hold edge, so that the hold edge carries the track-and-hold's charge alone. The residual rose to 6.7 mV, because that charge is then not partly offset by the S switch's.

Attempt 3 added 4 pF of cap_cmim from x to VSS. The spikes fell to 5 to 8 mV, but the ground buffer then rings at about 40 MHz with 3 mV for most of phase 1, and the residual was 1.2 mV. The capacitor was not kept.

What remains is to drive the two halves of the track-and-hold from edges that coincide, so that their charges cancel at the instant they are taken. Attempts 2 and 3 are development decks of vref, bias_dac, ccr, gbuf, sc_res and the comparator at tt and code 93, run with signoff sim.
