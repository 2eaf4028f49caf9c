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

The block benches come from ``make -k -j4 crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`` for lshift, vref, comparator_ramp, bias_dac_sweep, stability and system at each crossing, on the tree of commit f3ec811. The block benches include none of the cells that changed after it, so their figures stand for commit 322d8ae too. The replica's amplifiers changed in 322d8ae (note on the replica's cascode amplifiers), so stability and system were run again on that tree with the same command, one bench at one crossing; the tables give those runs. A row marked "missed" is outside its limit; no bench stopped working at any crossing.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - lshift_rise, ns (at most 20)
     - 0.89
     - 0.70
     - 0.99
     - 0.46
   * - lshift_fall, ns (at most 20)
     - 2.54
     - 3.22
     - 3.88
     - 1.89
   * - vref_noise, uVrms (at most 20)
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
     - 4.25
     - 6.46
     - 7.05
     - 3.82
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
     - 91.9
     - 116.5
     - 117.6
     - 91.2
   * - stability, least ground-buffer phase margin, deg (at least 45), commit 322d8ae
     - 48.6
     - 51.2
     - 52.0
     - 49.0

The level shifters hold at ss, -40 °C, VDDA 3.6 V and VDDD 1.08 V (R8): 0.89 ns rise and 2.54 ns fall at ss_cold_high.

System bench, commit 322d8ae
----------------------------

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - f0, MHz (4.85 to 5.15)
     - 4.869
     - 4.722 (missed)
     - 4.698 (missed)
     - 5.084
   * - q (0.636 to 0.778)
     - 0.731
     - 0.749
     - 0.742
     - 0.695
   * - response error, % (at most 15)
     - 16.6 (missed)
     - 22.4 (missed)
     - 22.2 (missed)
     - 11.2
   * - seg, code (code margin at least 10)
     - 1, 30
     - 1, 35
     - 1, 47
     - 0, 110 (17)
   * - cal_cycles (at most 64)
     - 57
     - 57
     - 58
     - 58
   * - replica residual, mV (at most 0.4)
     - 0.01
     - 2.49 (missed)
     - 3.11 (missed)
     - 0.58 (missed)
   * - headroom, mV (at least 0), schematic core
     - 28.3 (cc1 xo2p)
     - -0.3 (missed, cc1 xp2k)
     - 82.1 (cc1 xp2k)
     - 153.6 (cc1 xo2p)
   * - replica output resistance, Mohm (at least 12)
     - 2808
     - 4331
     - 3815
     - 2640
   * - power, mW (6, bound at tt only)
     - 4.97
     - 4.25
     - 4.57
     - 8.13
   * - least overdrive of cc1's input pair at VIN = VCM +- 0.2 V, mV (no row)
     - 8.1
     - 32.6
     - 56.8
     - 185.9
   * - LP at 30 MHz, dB (ideal -31.1, no row)
     - -27.6
     - -27.3
     - -27.4
     - -27.4
   * - system bench CPU time, s
     - 306
     - 261
     - 252
     - 307

What the crossings show
-----------------------

- The calibration works at every crossing: it ends in 57 or 58 cycles, at least 17 codes from the ends of its range, and the replica's output resistance stays above 2.6 Gohm. At ff_wcs_cold it chose seg 0, code 110, the high end of the lower range.
- f0 misses at the two hot crossings, and the response error at three, for the cause that makes them miss at the locked corners: the core's f0 sits below 1/(2 pi Rx sqrt(C1 C2)) at the replica's Rx (note on f0 after calibration), and the hot crossings add a replica residual of 2.5 to 3.1 mV, about 2 % of Rx (note on the replica's kick). They are listed under crossings in signoff/pending.
- cc1's xp2k, the cascode of its PMOS mirror input, is 0.3 mV short at ff_hot_low at the negative peak, the same bias-ratio limit as the headroom at the locked corners (note on mirror headroom). It is listed in signoff/pending.
- Power reaches 8.1 mW at ff_wcs_cold, where the high capacitance and the fast MOS ask for the most bias (seg 0, code 110). The specification bounds power at tt alone (4.70 mW); the figure is recorded here and not listed.
- The first system runs of ``make -k -j4 crossings`` on f3ec811 chose the same seg and code at ss_cold_high, ff_hot_low and ss_bcs_hot and gave the same f0, q and headroom to four digits; their replica residuals were 1.22, 3.27 and 4.44 mV, since the residual depends on the NMOS cascode amplifier's tail, which changed. Its run at ff_wcs_cold overlapped a change of the replica's cells and is not reported; so are the runs of the first attempt in the note on the replica's cascode amplifiers, which was not kept.
