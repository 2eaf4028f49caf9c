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

The lshift and vref figures come from ``make -k -j4 crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`` for each block bench and the system bench at each crossing, on the tree of commit f3ec811; the level shifter and the reference have not changed since. comparator_ramp, bias_dac_sweep, stability and system were run again with the same command on the tree of commit 8ccf976, one bench at one crossing, four runs at a time, because the comparator, sc_res, the DAC and the replica changed after f3ec811. A row marked "missed" is outside its limit; no bench stopped working at any crossing.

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
   * - comparator_held (1)
     - 1
     - 1
     - 1
     - 1
   * - comparator_delay, ns (at most 15)
     - 4.06
     - 6.14
     - 6.74
     - 3.62
   * - dac_span (at least 2.5)
     - 2.505
     - 2.503
     - 2.502
     - 2.505
   * - dac_overlap, % (at least 20)
     - 25.3
     - 25.1
     - 25.1
     - 25.2
   * - dac_step, LSB (at most 1.5)
     - 1.005
     - 1.006
     - 1.006
     - 1.006
   * - dac_settle, ns (at most 200)
     - 107.8
     - 136.9
     - 137.8
     - 107.4
   * - stability, least ground-buffer phase margin, deg (at least 45)
     - 49.3
     - 51.3
     - 52.2
     - 49.7

The level shifters hold at ss, -40 °C, VDDA 3.6 V and VDDD 1.08 V (R8): 0.89 ns rise and 2.54 ns fall at ss_cold_high.

System bench, commit 8ccf976
----------------------------

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - f0, MHz (4.85 to 5.15)
     - 4.557 (missed)
     - 4.546 (missed)
     - 4.582 (missed)
     - 4.741 (missed)
   * - q (0.636 to 0.778)
     - 0.732
     - 0.750
     - 0.743
     - 0.696
   * - response error, % (at most 15)
     - 21.5 (missed)
     - 25.3 (missed)
     - 24.1 (missed)
     - 13.3
   * - seg, code (code margin at least 10)
     - 1, 17
     - 1, 27
     - 1, 41
     - 0, 85 (42)
   * - cal_cycles (at most 64)
     - 57
     - 57
     - 57
     - 57
   * - replica residual, mV (at most 0.4)
     - 0.08
     - 1.79 (missed)
     - 1.46 (missed)
     - 0.22
   * - headroom, mV (at least 0), schematic core
     - 13.6
     - 10.2
     - 90.1
     - 131.6
   * - replica output resistance, Mohm (at least 12)
     - 3440
     - 6656
     - 6243
     - 3980
   * - power, mW (6, bound at tt only)
     - 5.14
     - 4.44
     - 4.84
     - 8.05
   * - least overdrive of cc1's input pair at VIN = VCM +- 0.2 V, mV (no row)
     - -5.8
     - 22.4
     - 49.3
     - 159.7
   * - LP at 30 MHz, dB (ideal -31.1, no row)
     - -28.5
     - -27.8
     - -27.7
     - -28.3
   * - system bench CPU time, s
     - 404
     - 396
     - 360
     - 421

What the crossings show
-----------------------

- The calibration works at every crossing: it ends in 57 cycles, at least 17 codes from the ends of its range, and the replica's output resistance stays above 3.4 Gohm. At ff_wcs_cold it chose seg 0, code 85.
- f0 misses at every crossing, and the response error at three, for the cause that makes them miss at the locked corners: the outputs and the loop lag by about 3 degrees a conveyor at 5 MHz, and the two-pole fit reads about 9 % below the loop's natural frequency (note on f0 after calibration). With the comparator deciding after its preamp has settled, the calibration no longer adds about 4 % of bias (note on the strobe timing), so every f0 is lower than in the runs of commit 322d8ae (4.869, 4.722, 4.698 and 5.084 MHz).
- The replica's residual misses at the two hot crossings (1.79 and 1.46 mV), as at the locked hot and typical corners (note on the replica's kick).
- The saturation margin is met at every crossing, and the least overdrive of cc1's input pair at the peaks is -5.8 mV at ss_cold_high, where one of M2 and M4 leaves strong inversion, as at ss_cold (-2.9 mV). It is listed in signoff/pending.
- Power reaches 8.05 mW at ff_wcs_cold, where the high capacitance and the fast MOS ask for the most bias. The specification bounds power at tt alone (4.89 mW); the figure is recorded here and not listed.
- The misses are listed under crossings in signoff/pending.
