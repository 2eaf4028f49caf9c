Design review
=============

The plan was reviewed before design work, and a second reading of the plan raised three more cases. R11 to R27 come from the review of the first cut; R28 to R36 were found later, in the work on the corners and on mismatch; R37 to R46 come from the review of the corners and the drawn core. Each finding is listed with the case that shows it, its severity, the fix that the design carries and the bench or run that covers it. A bench named here runs in CI through ``signoff run signoff/ganta.toml`` at every corner unless a row limits it. Cases C1 to C3 are the second reading's cases 1 to 3.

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
     - system bench (least vds - vdsat of cc1, cc2 and ccr at VIN = VCM +- 0.2 V, schematic core, row headroom); thd row
   * - R2
     - Body effect of the hv NMOS (about 0.32 V with the source at 1.5 V) closes no stack at 3.0 V.
     - high
     - M1 and M2 sit in isolated p-wells tied to their sources, M3 and M4 in n-wells tied to theirs. The junctions are in the netlist as the kit's isolbox and ddnwpsub, at the drawn sizes for the core.
     - one isolated hv NMOS drawn and passed through signoff extract, recorded in the note on the isolated NMOS; the drawn core's junctions (R18); system bench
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
     - The DAC gives (84 + code + half/2) units, and seg halves the current that a given gm needs. The half unit is on during the search, so each trial code k is judged at k + 1/2, and sar_cal adds one to the code when its last trial is kept. When every trial was rejected it tries code 0 at 0.5 as well (R47). The result is the nearest code, and the half unit is off after DONE.
     - bias_dac_sweep bench (rows dac_span, dac_overlap, dac_step, dac_settle); system bench prints seg and code; logic bench (row logic_bench) checks the nearest code over the whole range
   * - R6
     - f0 graded at the LP -3 dB corner moves one for one with Q.
     - medium
     - f0 and Q come from one two-pole fit of the LP and BP responses, 1 to 10 MHz. The excess phase was first cancelled by a lead resistor in series with C2, which R24 removed; C2/C1 = 2.4 now takes it up.
     - tests of the fit in tests/test_measure.py (Q 0.6, 0.707, 0.8); q row
   * - R7
     - A replica output resistance of 1 Mohm sets Rx 2.2 % low.
     - medium
     - The replica's quarter output is cascoded on both sides.
     - system bench (row replica_rout)
   * - R8
     - The level shifters were sized at a supply pair that no corner covers.
     - medium
     - The shifter was sized at ss, -40 C, VDDA 3.6 V, VDDD 1.08 V.
     - lshift bench at every corner in CI (rows lshift_rise, lshift_fall); make crossings at ss_cold_high, commit f3ec811 (0.89 ns rise, 2.54 ns fall), in the runs at the crossings
   * - R9
     - Six cycles a decision leave part of the first trial step on S.
     - medium
     - 8 cycles of settling after reset, 6 a decision, the bias settled within 0.2 % when DONE rises.
     - cal_cycles row (cycles to DONE, or to the bias settling if later); logic bench (row logic_bench) checks the spacing of the decisions and DONE within 64 cycles
   * - R10
     - cc2 carries the whole input across X and Y too.
     - medium
     - Same two-slice input as cc1.
     - system bench (row headroom)
   * - C1
     - Deciding seg at the reset code 64 sends a part that needs 1.81 units to seg 1, where even code 0 acts as 2.00, so f0 ends 5 % high.
     - high
     - sar_cal decides seg at seg 0 with code 106, in the middle of the two ranges' overlap. Code 64 is only the reset value.
     - system bench at every corner; logic bench (row logic_bench), whose targets sweep the seg boundary around the replica's Rx at code 106.5 within 0.5 %
   * - C2
     - The well junctions on n1 and n2 (eight wells on n1, four on n2) are in no netlist, so f0 is low on silicon and calibration cannot see it.
     - high
     - The well junctions are explicit devices one level above the drawn core, at its drawn sizes, and in gbuf and ccr. Csw is sized with the extracted node capacitance.
     - f0 and q rows on the extracted core; core bench
   * - C3
     - Precharging S to VCMD drives the replica's 6.7 uA into the divider during reset and disturbs the first decisions.
     - high
     - While ph_en is low, in reset and after DONE, sc_res ties S to the replica's X, which its ground buffer can sink. sar_cal raises ph_en at the first clock edge after reset.
     - system bench at every corner (vcm_step_mv, f0 row)
   * - R11
     - The replica's X was kicked by 90 mV at tt and 140 mV at ff_cold at each phase edge, so its current was not steady over the cycle.
     - high
     - Equal NMOS and PMOS switch widths in sc_res, small complementary track-and-hold switches, the comparator's 4.4 pF dummy removed, an estimated wire load on every internal node. Between edges X stays within 0.2 mV of its mean. The hold edge itself still moves X by about 3 mV (note on the replica's kick).
     - system bench prints vd_excursion_mv and vd_residual_mv (row replica_residual, pending)
   * - R12
     - Csw had been trimmed at tt to hide R11 and the held-value mismatch.
     - high
     - The comparator holds top, the plate that carries Csw's charge (note on the sampled node). Csw is the balance equation's value with the extracted node capacitance of n1 and n2 named beside it.
     - f0 row at every corner (pending, note on f0 after calibration); make crossings, commit 322d8ae (f0 misses at ff_hot_low and ss_bcs_hot, in signoff/pending)
   * - R13
     - ff_cold railed at code 1.
     - medium
     - The DAC reference diode sets the unit so that every corner and crossing ends at least 10 codes from either end of its seg range, with the conveyors' 1.75 bias ratio (notes on the DAC range and the bias range).
     - row code_margin at every corner; make crossings, commit 322d8ae (at least 17 codes from either end)
   * - R14, R27
     - THD came from cc1's input cell, mostly HD2 from an N and P imbalance, and the mirrors clipped at the peak.
     - high
     - Flipped-follower mirror inputs keep M2 and M4 at their drain voltage at the peak; P/N width ratios of 4.5 (slice a) and 3.4 (slice b) cancel HD2; cascode bias from diodes at four times the mirror density.
     - thd row; cc1_thd bench (HD2, HD3 of cc1 alone at every corner); headroom row; system bench prints M2's and M4's overdrive
   * - R15
     - Noise was 1.5 times its limit, 40 % of it 1/f from short NMOS mirrors.
     - high
     - Longer and larger mirror devices, C1 and C2 raised to 5 and 12 units of 1.11 pF, which gave 118.8 uVrms. With the comparator's offset removed (R33) the calibrated bias is about 4 % lower and the noise was 120.6 uVrms; the ground buffer's error amplifier at twice its tail current brings it to 118.1 uVrms (note on the noise).
     - noise row
   * - R16, R23
     - CI took three times its aim.
     - high
     - One calibration for each bench that needs the logic, halted soon after DONE; headroom and replica figures from the system bench; stability in AC alone at codes 0 and 127 of both seg settings; one THD period after about 1 us; the extracted leaf's fingers joined into one instance a device.
     - CI log, which prints the minutes of each signoff run and each bench's time
   * - R17
     - A 'tool:' row claimed more than was seen.
     - low
     - The cell_list row says what was seen.
     - signoff/pending
   * - R18
     - signoff's LVS refuses an isolbox.
     - high
     - The leaf holds the MOS devices with their bulk nets; the junctions sit one level above at the drawn areas, written by the layout script. make layout-lvs runs the kit's KLayout LVS on the CDL form with the junctions as the stand-in.
     - ganta_core configuration; make layout-lvs in make check; the well_extraction row in signoff/pending
   * - R19
     - A 10 mV bound on X does not bound f0; what enters is mean(Vd) - Vd(hold).
     - high
     - The system bench prints that difference over the last decision's cycle, bounded at 0.4 mV by a row of the project's own.
     - row replica_residual (pending)
   * - R20
     - Wells and gates on n1 reached 7 to 9 % of C1 and did not follow the cap_cmim corner.
     - medium
     - Devices whose sources share a node share one well (on n1, cc1's M2 slices and cc3's M1 slices). The extracted leaf still carries 447 fF on n1 besides C1 at seg 0 (8.0 %) and 420 fF on n2 (3.1 %), a mean share of 5.6 %, and the seg step is 0.21 % of f0 at tt.
     - core bench, rows core_share and seg_step of ganta_core (pending)
   * - R21
     - The extracted core did not reach the whole-circuit benches.
     - high
     - Every whole-circuit bench names the leaf in cell and includes its extracted netlist; device figures come from the schematic core and say so; stability opens each loop on the cells as written, around the extracted leaf.
     - system bench prints leaf_wiring_ff; signoff run of ganta.toml
   * - R22
     - Nothing proved how the isolation rings are tied.
     - high
     - The rings come out on the port iso, tied to VDDA one level up. LVS alone still matched a layout with every ring on VSS, because a ring carries no device, so the layout script traces each ring's metal to the iso label and stops otherwise.
     - the two planted layout faults in ganta_core.toml (a C1 unit on n2, caught by lvs; rings on VSS, caught by the script)
   * - R24
     - The lead resistor on C2 put a zero into LP.
     - medium
     - The resistor is gone; C2/C1 = 2.4 takes up the loop's excess phase. LP reaches -27.5 dB at 30 MHz at tt against -31.1 dB for the two-pole response, because VCM follows VIN's input current at 30 MHz (note on the LP stopband).
     - system bench prints lp_30mhz_db against lp_30mhz_ideal_db
   * - R25
     - f0 over mismatch spread twice its budget.
     - high
     - A sensitivity run of the replica put 3.56 % of sigma in the replica alone, most of it in its quarter output's single-finger copies; the replica's mirror diodes and copies are now three times longer, and the replica is two cc_core cells in parallel with a one-eighth output, so its input devices' offsets average over two cells (sigma 2.27 % over 15 samples at tt). The core's mirrors and the input slices are not resized yet (note on f0 over mismatch).
     - f0_mismatch row (pending)
   * - R26
     - A stalled mismatch sample passed its time limit in CI.
     - high
     - Estimated wire loads on every internal node of the calibration path and an always-on latch input stage, so the latch regenerates within a few ns of the strobe (note on the stalls at regenerative edges). The clock level shifter's flip is still open there.
     - f0_mismatch row; CI log with each bench's time
   * - R28
     - Found in the headroom row at ss_hot: the tails and a load of the replica's cascode amplifiers were copies of the cascode bias diodes, which run at a large overdrive, so xbt was 231 mV short at 3.0 V.
     - medium
     - xbt is a half unit of the unit mirror gate ib. Moving xat and xal3 to nb as well left operating points to ngspice's transient op, so they stay copies of vbn and xal3 is 25 mV short at ss_hot (note on the replica's cascode amplifiers).
     - system bench (row headroom, pending); stability bench at the four corners and the four crossings, commit 322d8ae
   * - R29
     - Found in the same work: a stability run read 88 degrees from an operating point that only ngspice's transient op had found, without a word.
     - medium
     - The benches that run ngspice through benches/ganta_bench.py (system, thd, noise, stability, core) stop when an operating point comes from the transient op; the deck benches run by signoff alone are not covered.
     - tests/test_bench_log.py; each whole-circuit bench in CI
   * - R30
     - Found while looking for the spread over mismatch: the replica's PMOS output cascode's regulation loop had -53 degrees of margin and rang at 50 MHz, so the quarter output's current swung between about 5 and 15 uA in every cycle and the calibration settled about 3.5 % high in current.
     - high
     - A nulling resistor of about 30 kohm in series with the Miller capacitor; 55 to 74 degrees at the four corners, and a 100 mV step on S settles without ringing (note on the replica's output ringing).
     - system bench at the four corners (f0, code, replica_rx_ohm); the loop gain was taken in a development deck that was not kept
   * - R31
     - Found in the same work: the two-pole fit of LP and BP reads f0 about 9 % below the loop's own natural frequency, because the outputs and the loop lag by about 3 degrees a conveyor at 5 MHz.
     - high
     - Not fixed: f0, function and function_tt stay pending with this cause (note on f0 after calibration).
     - system bench (rows f0, function, function_tt, pending)
   * - R32
     - Found in a mismatch run: the headroom deck's operating point at VIN = VCM + 0.2 V came only from the transient op in two of 16 samples, which the benches refuse.
     - low
     - The peaks are reached from VCM in four DC steps; on a sample that converged both ways the margins agreed within 0.04 mV.
     - system bench, row f0_mismatch (its 16 samples)
   * - R33
     - Found in the same work: the comparator is strobed less than 1 ns after the hold edge, while its preamp still lags the ramp of top by about 6 ns, so it trips at a held difference of about +6 mV and the calibration settles about 4 % high in current.
     - high
     - The latch's input pair at a quarter of its gate load brings the preamp's time constant to a few ns, and the strobe comes from phase 2 after the non-overlap delay, about 3 ns later, so the latch still regenerates next to the phase edges. At tt the replica's Rx now sits 1.5 % below R_sc/4 (3.8 % before), and f0 reads lower at every corner. A strobe delayed by about 23 ns had stalled the calibration transient (note on the strobe timing).
     - system bench at the four corners (code, replica_rx_ohm, f0); comparator_ramp bench (slope_trip_mv)
   * - R34
     - Found with the new strobe: at ss_hot the first point of the headroom deck's DC sweep from VCM failed gmin and source stepping and ngspice's transient op, where an operating point of the same circuit had converged.
     - low
     - The headroom decks reach VCM +- 0.2 V by a 2 us transient ramp from the operating point at VCM and read the margins after 3 us more. Where a sweep converged, the margins agreed within 0.7 mV, the least margin within 0.03 mV.
     - system bench (row headroom) at the four corners and over the 16 mismatch samples
   * - R35
     - Found while the replica's ground buffer was checked: the stability bench read 416.7 degrees of margin for cc2's buffer at seg 1, code 0, where the loop has about 56. Its phase steps by more than 180 degrees between two points near 323 kHz, np.unwrap went the wrong way, and every margin after the step read 360 degrees high, which would hide a real worst case.
     - medium
     - The margin comes from the loop's own angle on both sides of each crossing, wrapped into (-180, 180].
     - tests/test_measure.py (a step of -200 degrees before the crossing); stability bench at the four corners
   * - R36
     - Found at the crossings after the ground buffer's tail current was doubled for noise (R15): the calibration transient at ff_hot_low stopped on a timestep as the comparator's latch regenerated, and the replica's residual rose to 0.72 mV at ss_cold_high and 0.54 mV at ff_wcs_cold.
     - medium
     - Not fixed; recorded in the runs at the crossings and listed in signoff/pending.
     - system bench at the four crossings, commit ff0f16f (outside CI)
   * - R37
     - The drawn core at commit 4f898dc: LP's -3 dB point, BP's peak and the notch's null fall at 5.03 MHz at tt, but the outputs lag a two-pole fit of the magnitudes by 11.4 degrees (LP), 5.9 (BP) and 4.3 (HP) at 5 MHz, as if each conveyor's transfer had a pole at 65 to 85 MHz. The complex fit that defines f0 reads 4.56 to 4.74 MHz, and HP's phase at 15 MHz makes most of the response error.
     - high
     - Not fixed yet. Each conveyor's transfer must lag at most 1 degree at 5 MHz and 3 degrees at 15 MHz; the mirrors' gate load is the cause.
     - rows f0, function and function_tt (pending); the conveyor bench, not built yet and listed in signoff/pending
   * - R38
     - function_tt, met at the first landing, stood in signoff/pending at 23.1 %, and the comparator fault aimed at it could catch nothing.
     - high
     - The swapped-comparator fault is aimed at code_margin, which the circuit meets at every corner and which an inverted search breaks by running to an end of its range. function_tt stays listed until R37's fix meets it again.
     - faults check of ganta.toml
   * - R39
     - ss_hot calibrates about 3.5 % higher than the other corners by the magnitude fit, with the same output lag.
     - medium
     - Not located yet: the replica's Rx against cc2's, or the residual.
     - f0 row at ss_hot (pending); the conveyor bench, not built yet
   * - R40
     - n1 carries 447 fF besides C1 (8 % of five units) in the extracted leaf.
     - medium
     - Not fixed yet: C2/C1 near 2 with C1 near 5.5 units, and n1's own capacitance cut toward 220 fF.
     - ganta_core rows core_share and seg_step (pending)
   * - R41
     - Outside CI's exact cases the whole circuit's simulation stopped on the isolated wells' p-well to deep n-well junctions (a calibration at 1.81 us, a response deck's operating point, a second calibration after a reset).
     - medium
     - Not fixed yet; R36's stop at ff_hot_low is listed with it. A fourth stop, the held-code operating point of the comparator fault at ff_cold (seg 1, code 127) on the ground buffer's xwi, no longer occurs since every whole-circuit deck but the noise deck uses KLU, as the calibration did (note on the operating point of the whole circuit); the cause at the junctions is not found.
     - make crossings (system bench at the four crossings); the comparator fault's run at ff_cold in signoff run; signoff/pending
   * - R42
     - A conveyor that lags 1 degree at 5 MHz still moves the complex fit 1.6 % low (4.919 MHz, Q 0.732, with C2/C1 = 2 and Rx exact).
     - medium
     - The f0 stack carries the shift as a named correction in Csw's balance equation, allowed only where it varies by less than 0.5 % across the corners.
     - tests/test_measure.py (node equations with 286 MHz output poles read 4.919 MHz); f0 row
   * - R43
     - The ground buffer's inductive output takes 0.9 to 1.0 degree of the lag budget at 5 MHz by itself.
     - medium
     - Not fixed yet: the Rx stage gets 0.35 degrees, the buffer below 17 ohm at 5 MHz and 50 ohm at 15 MHz.
     - stability bench (output impedance not printed yet); the conveyor bench, not built yet
   * - R44
     - Six units of C1 would rail the DAC at ss_hot and spend the power margin.
     - medium
     - C2/C1 returns to 2 with C1 C2 kept once the loop's lag is gone.
     - rows code_margin and power; core_share
   * - R45
     - The replica row compared a large-signal Rx at Vd with a small-signal one.
     - medium
     - Two figures: the replica against cc2 at the same Vd, and cc2's Rx at Vd against its small-signal Rx.
     - the conveyor bench, not built yet
   * - R46
     - Degeneration of gm R = 1 to 2 does not fit the mirrors' headroom.
     - low
     - gm R of 0.7 at most within today's headroom.
     - headroom, f0_mismatch and noise rows, once degenerated cells exist
   * - R47
     - Found by the logic bench: sar_cal could never end at code 0. When all seven trials are rejected the code stays at 1, where the nearest code is 0 for a balance below code 0.5 (86 of 1218 targets of the sweep).
     - low
     - One more trial, of code 0 at 0.5, only when the search would end at code 1 with its last trial rejected; that search ends by cycle 63 and every other one still at 57 (note on code 0).
     - logic bench (row logic_bench), on the RTL and on the netlist that it synthesises
   * - R48
     - Found by the model bench: ngspice's notes on stderr split a value that a deck echoed to stdout, because the benches wrote both into one log and stdout was buffered.
     - medium
     - Every bench runs ngspice with its stdout line-buffered (note on split values).
     - model bench (its DAC deck echoes 100 values after operating points that print notes)
   * - R49
     - The held code does not follow temperature: calibrated at 27 °C, f0 leaves its window at -40 °C and 85 °C.
     - medium
     - Datasheet: recalibrate after a change of temperature.
     - no bench; each calibrates at its own corner
