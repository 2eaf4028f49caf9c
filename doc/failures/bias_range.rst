Calibrated bias beyond the DAC's range
======================================

After the core capacitors were raised to 5 and 12 units of 1.11 pF, the conveyors were sized for Rx = 3.4 kohm at tt, and their slices were biased straight from the bias input. The conveyor bench then needed 33.2 uA at seg 1 for the target Rx at ss_hot and 20.3 uA at tt, while bias_dac gives 8.4 uA at code 0 and 21.1 uA at code 127. ss_hot would have railed at code 127, and tt would have sat at its top end.

The DAC's range was not the cause. The conveyor's own input diode set the ratio of slice current to DAC current, and it was 1. The input diode of cc_core now has fingers 1.75 times narrower than every copy's (11.43 um against 20 um at the same length), so every slice, mirror bias and ground buffer copy carries 1.75 times the DAC current and the rest of the conveyor is unchanged. The same bench then chose code 32 at tt and code 105 at ss_hot (seg 1 at both), and code 40 at seg 0 at ff_cold.

The figures come from the block bench of cc1 and cc2 (cc_rx) at 965a655 and the commit before it, run with signoff sim at the named corners.
