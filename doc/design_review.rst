Design review
=============

The plan was reviewed before design work, and a second reading of the plan raised three more cases. Each finding is listed with the case that shows it, its severity, the fix that the design carries and the bench or run that covers it. A bench named here runs in CI through ``signoff run signoff/ganta.toml`` at every corner unless a row limits it. Cases C1 to C3 are the second reading's cases 1 to 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Calibration pins gm, so the input overdrive grows about 2.7 times from ff_cold to ss_hot. One input width cannot keep every device saturated at ss_hot, 3.0 V, and keep the input linear at ff_cold.
     - high
     - M1 to M4 of every conveyor and of the replica are two equal slices (cc_core). seg moves half of the bias to the second slice and releases its gates, so the overdrive at a given gm halves.
     - headroom bench (least vds - vdsat of cc1, cc2 and ccr at VIN = VCM +- 0.2 V, row headroom); thd row
   * - R2
     - Body effect of the hv NMOS (about 0.32 V with the source at 1.5 V) closes no stack at 3.0 V.
     - high
     - M1 and M2 sit in isolated p-wells tied to their sources, M3 and M4 in n-wells tied to theirs. The junctions are in the netlist as the kit's isolbox and ddnwpsub with estimated drawn sizes.
     - one isolated hv NMOS drawn and passed through signoff extract, recorded in the note on the isolated NMOS; headroom bench
   * - R3
     - Csw dumping the calibration current into the VCM divider lifts VCM by 0.16 to 0.20 V during calibration only.
     - high
     - Csw and Cavg return to the replica's own X (sc_res), which its ground buffer holds. VCM and VCMD carry no calibration current.
     - system bench prints vcm_step_mv; f0 row
   * - R4
     - The comparator looked at S while it ramps, so each ns of skew costs 0.5 % of f0.
     - high
     - Matched track-and-holds on S and VCMD open before the S switch opens at the end of phase 1 (hold leads the switch by one inverter in sc_res). The latch is strobed in phase 2 and an output latch on VDDD holds the decision until the logic reads it.
     - comparator_ramp bench (rows comparator_held, comparator_delay); f0 row
   * - R5
     - A 3:1 DAC rails at ss_hot, and a truncating search leaves a whole step of error.
     - medium
     - The DAC gives (84 + code + half/2) units, and seg halves the current that a given gm needs. The half unit is on during the search, so each trial code k is judged at k + 1/2, and sar_cal adds one to the code when its last trial is kept. The result is the nearest code, and the half unit is off after DONE.
     - bias_dac_sweep bench (rows dac_span, dac_overlap, dac_step, dac_settle); system bench prints seg and code
   * - R6
     - f0 graded at the LP -3 dB corner moves one for one with Q.
     - medium
     - f0 and Q come from one two-pole fit of the LP and BP responses, 1 to 10 MHz. The excess phase is cancelled by a lead resistor in series with C2, so C2/C1 stays at 2 (the plan set C2/C1 near 2.27 instead).
     - tests of the fit in tests/test_measure.py (Q 0.6, 0.707, 0.8); q row
   * - R7
     - A replica output resistance of 1 Mohm sets Rx 2.2 % low.
     - medium
     - The replica's quarter output is cascoded on both sides.
     - replica bench (row replica_rout)
   * - R8
     - The level shifters were sized at a supply pair that no corner covers.
     - medium
     - The shifter was sized at ss, -40 C, VDDA 3.6 V, VDDD 1.08 V.
     - lshift bench at every corner in CI (rows lshift_rise, lshift_fall); the crossing itself is the next issue's and is listed in signoff/pending
   * - R9
     - Six cycles a decision leave part of the first trial step on S.
     - medium
     - 8 cycles of settling after reset, 6 a decision, the bias settled within 0.2 % when DONE rises.
     - cal_cycles row (cycles to DONE, or to the bias settling if later)
   * - R10
     - cc2 carries the whole input across X and Y too.
     - medium
     - Same two-slice input as cc1.
     - headroom bench
   * - C1
     - Deciding seg at the reset code 64 sends a part that needs 1.81 units to seg 1, where even code 0 acts as 2.00, so f0 ends 5 % high.
     - high
     - sar_cal decides seg at seg 0 with code 106, in the middle of the two ranges' overlap. Code 64 is only the reset value.
     - system bench at every corner; the logic bench that sweeps the seg boundary is not built yet and is listed in signoff/pending
   * - C2
     - The well junctions on n1 and n2 (eight wells on n1, four on n2) are in no netlist, so f0 is low on silicon and calibration cannot see it.
     - high
     - The well junctions are explicit devices in cc_core and gbuf, and C1 and C2 were sized with them in the simulated netlist.
     - f0 and q rows on the schematic; the extracted core is the next issue's
   * - C3
     - Precharging S to VCMD drives the replica's 6.7 uA into the divider during reset and disturbs the first decisions.
     - high
     - While ph_en is low, in reset and after DONE, sc_res ties S to the replica's X, which its ground buffer can sink. sar_cal raises ph_en at the first clock edge after reset.
     - system bench at every corner (vcm_step_mv, f0 row)
