Runs at the crossings of the ranges
===================================

The specification's section on corners asks for each block's shortest bench to be run once, outside CI, at the crossings that its ranges allow, before the corners count as closed. The crossings are four extra corners in ``benches/crossings.toml``, which includes the locked configuration and adds only corners, so CI runs the four locked corners alone:

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - temperature
     - VDDA
     - VDDD
     - passives (rppd, cap_cmim)
   * - ss_cold_high (slow and cold, and the level shifters' case R8)
     - ss
     - -40 °C
     - 3.6 V
     - 1.08 V
     - wcs
   * - ff_hot_low (fast and hot at low supply)
     - ff
     - 85 °C
     - 3.0 V
     - 1.08 V
     - bcs
   * - ss_bcs_hot (slow MOS, low capacitance)
     - ss
     - 85 °C
     - 3.0 V
     - 1.08 V
     - bcs
   * - ff_wcs_cold (fast MOS, high capacitance)
     - ff
     - -40 °C
     - 3.6 V
     - 1.32 V
     - wcs

Commands
--------

Every run is ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``, one bench at one crossing, four runs at a time. The lshift and vref figures come from ``make -k -j4 crossings`` on the tree of commit f3ec811; the level shifter and the reference have not changed since. comparator_ramp and bias_dac_sweep were run on the tree of commit 8ccf976, after the comparator, sc_res and the DAC changed; their cells have not changed since. stability and system were run on the tree of commit ff0f16f, after the ground buffer's change (note on the noise), and system on 8ccf976 as well. A row marked "missed" is outside its limit.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - lshift_rise, ns (at most 20), commit f3ec811
     - 0.89
     - 0.70
     - 0.99
     - 0.46
   * - lshift_fall, ns (at most 20), commit f3ec811
     - 2.54
     - 3.22
     - 3.88
     - 1.89
   * - vref_noise, uVrms (at most 20), commit f3ec811
     - 10.3
     - 13.7
     - 13.7
     - 10.3
   * - comparator_held (1), commit 8ccf976
     - 1
     - 1
     - 1
     - 1
   * - comparator_delay, ns (at most 15), commit 8ccf976
     - 4.06
     - 6.14
     - 6.74
     - 3.62
   * - dac_span (at least 2.5), commit 8ccf976
     - 2.505
     - 2.503
     - 2.502
     - 2.505
   * - dac_overlap, % (at least 20), commit 8ccf976
     - 25.3
     - 25.1
     - 25.1
     - 25.2
   * - dac_step, LSB (at most 1.5), commit 8ccf976
     - 1.005
     - 1.006
     - 1.006
     - 1.006
   * - dac_settle, ns (at most 200), commit 8ccf976
     - 107.8
     - 136.9
     - 137.8
     - 107.4
   * - stability, least ground-buffer phase margin, deg (at least 45), commit ff0f16f
     - 48.0
     - 47.7
     - 48.4
     - 48.2

The level shifters hold at ss, -40 °C, VDDA 3.6 V and VDDD 1.08 V (R8): 0.89 ns rise and 2.54 ns fall at ss_cold_high.

System bench, commit ff0f16f
----------------------------

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - f0, MHz (4.85 to 5.15)
     - 4.549 (missed)
     - stopped
     - 4.600 (missed)
     - 4.751 (missed)
   * - q (0.636 to 0.778)
     - 0.734
     - stopped
     - 0.744
     - 0.697
   * - response error, % (at most 15)
     - 21.6 (missed)
     - stopped
     - 23.9 (missed)
     - 13.2
   * - seg, code (code margin at least 10)
     - 1, 17
     - stopped
     - 1, 42
     - 0, 86 (41)
   * - cal_cycles (at most 64)
     - 57
     - stopped
     - 58
     - 58
   * - replica residual, mV (at most 0.4)
     - 0.72 (missed)
     - stopped
     - 1.45 (missed)
     - 0.54 (missed)
   * - headroom, mV (at least 0), schematic core
     - 13.9
     - stopped
     - 88.9
     - 132.7
   * - replica output resistance, Mohm (at least 12)
     - 3442
     - stopped
     - 6218
     - 3989
   * - power, mW (6, bound at tt only)
     - 5.54
     - stopped
     - 5.27
     - 8.75
   * - least overdrive of cc1's input pair at VIN = VCM +- 0.2 V, mV (no row)
     - -6.0
     - stopped
     - 50.2
     - 160.5
   * - LP at 30 MHz, dB (ideal -31.1, no row)
     - -28.4
     - stopped
     - -27.6
     - -28.2
   * - system bench CPU time, s
     - 240
     - 
     - 225
     - 260

At ff_hot_low the calibration transient stopped with "timestep too small" at 2.712 us, about 12 ns after a falling clock edge, as the comparator's latch regenerated (note on the stalls at regenerative edges). A run of the same deck that saved the comparator's nodes and ended at 2.7122 us had latch_p and latch_n parting at that instant. The same bench at ff_hot_low on the tree of commit 8ccf976, before the ground buffer's change, ran through.

System bench, commit 8ccf976
----------------------------

The runs before the ground buffer's change, for comparison:

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - f0, MHz
     - 4.557
     - 4.546
     - 4.582
     - 4.741
   * - seg, code
     - 1, 17
     - 1, 27
     - 1, 41
     - 0, 85
   * - replica residual, mV
     - 0.08
     - 1.79 (missed)
     - 1.46 (missed)
     - 0.22
   * - headroom, mV, schematic core
     - 13.6
     - 10.2
     - 90.1
     - 131.6
   * - least overdrive of cc1's input pair, mV (no row)
     - -5.8
     - 22.4
     - 49.3
     - 159.7

What the crossings show
-----------------------

- Where it ran, the calibration works: it ends in 57 or 58 cycles, at least 17 codes from the ends of its range, and the replica's output resistance stays above 3.4 Gohm. At ff_wcs_cold it chose seg 0, code 86.
- f0 misses at every crossing, and the response error at two of the three that ran, for the cause that makes them miss at the locked corners: the outputs and the loop lag by about 3 degrees a conveyor at 5 MHz, and the two-pole fit reads about 9 % below the loop's natural frequency (note on f0 after calibration). With the comparator deciding after its preamp has settled, the calibration no longer adds about 4 % of bias (note on the strobe timing), so every f0 is lower than in the runs of commit 322d8ae (4.869, 4.722, 4.698 and 5.084 MHz).
- The replica's residual misses at the three crossings that ran. The ground buffer's change raised it at the cold crossings, from 0.08 to 0.72 mV at ss_cold_high and from 0.22 to 0.54 mV at ff_wcs_cold; the same cell holds the replica's X (note on the replica's kick).
- The saturation margin is met where the bench ran, and the least overdrive of cc1's input pair at the peaks is -6.0 mV at ss_cold_high, where one of M2 and M4 leaves strong inversion, as at ss_cold (-3.2 mV).
- Power reaches 8.75 mW at ff_wcs_cold, where the high capacitance and the fast MOS ask for the most bias. The specification bounds power at tt alone (5.28 mW); the figure is recorded here and not listed.
- The misses and the stopped run at ff_hot_low are listed under crossings in signoff/pending.
