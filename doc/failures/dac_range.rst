Bias DAC railed at ff_cold
==========================

The first cut calibrated ff_cold to code 1 of 127, with S still above VCMD at the last decision, so that corner wanted less bias than code 0 gives. A DC balance of the replica alone, with its output held at VCMD and Csw at 4.44 pF, put the balance near code -8 at ff_cold (seg 0) and near code 68 at ss_hot (seg 1). The span needed from ff_cold to ss_hot is therefore about 4.0 in effective units (seg 1 counts double), against the 3.3 first estimated. The DAC offers 5.0 with its fixed 84 units, and 4.3 once 10 codes are kept at each end.

The fixed part cannot shrink, since 84 units is what keeps one code step within 0.6 % of f0 at the bottom of the range. The reference diode was enlarged from 100 units instead, which scales every DAC output down and moves both extremes inward by the same ratio. With 130 units the system bench chose code 19 at ff_cold (seg 0) and code 121 at ss_hot (seg 1), and with 125 units code 18 and code 118, so ss_hot needs about 6 codes more than the DC balance predicts. With 123 units it chose code 16 at ff_cold and code 115 at ss_hot (commit 770098c). The span, overlap and step of the DAC in units are unchanged.

The DC balance figures come from a development deck of the replica and DAC alone, run with signoff sim at ss_hot and ff_cold on the replica of commit c11aa87. The system bench figures are from commits a805e8b (130 units), 3964d24 (125 units) and 770098c.
