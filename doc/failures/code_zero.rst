Code 0 out of the search's reach
================================

The logic bench sweeps the replica's target over the whole range and checks that sar_cal ends at the nearest code. It found 86 of 1218 targets wrong, every one of them where the balance lies below code 0.5 at seg 0: sar_cal ended at code 1 where the nearest code is 0 (first case a target of 6106 ohm, balance at 84.47 units).

The search judges each trial k at k + 1/2 and leaves the last trial's bit set when that trial is rejected, which is the nearest code in every case but one. When all seven trials are rejected the code stays at 1, and no decision was ever made between 0 and 1, because that needs a trial of code 0 at 0.5.

sar_cal now makes that trial, six cycles long, only in this case (state ZERO_TRIAL), and ends at 0 or 1 from it. Every other search is unchanged and still ends at cycle 57, and this one ends by cycle 63, within the 64 of the cal_cycles row. The logic bench then gives no failure on the RTL and on the netlist that it synthesises.
