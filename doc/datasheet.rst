GANTA datasheet
===============

GANTA is a self-calibrating transadmittance channel filter on IHP SG13G2. One voltage goes in at a high-impedance input, and low-pass, band-pass, high-pass and notch currents come out at high-impedance outputs, with a pole frequency f0 of 5 MHz and Q of 0.707. The filter is a three-conveyor, two-capacitor universal biquad of multiple-output current-controlled conveyors ("SIMO Transadmittance Mode Active-C Universal Filter", section 2, equations 1 to 3). After reset, a successive-approximation loop sets the conveyors' common bias and the width of their inputs so that a replica conveyor's Rx equals a switched-capacitor resistor clocked at 10 MHz; f0 then follows the clock and a capacitor ratio at the temperature of the calibration.

Every figure in this document names the run that made it. The table and the plots below are written by ``make datasheet`` (``doc/datasheet.py``) from the sign-off runs that ``make check`` leaves in build/signoff, and from the model's THD record (``make model-thd``); the table names the commit of the tree that those runs were made on. Rows that are not met are marked in the table and listed in signoff/pending with their reasons.

Pins
----

GANTA is the analog macro ``ganta`` (cells/ganta.sp) and the calibration logic ``sar_cal`` (rtl/sar_cal.sv, on sg13g2_stdcell at 1.2 V), which closes the loop from the comparator's decision to the DAC's code.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic, level-shifter inputs, comparator output
   * - VSS
     - ground
     - 0 V
     - one substrate ground
   * - VIN
     - input
     - VCM ± 0.2 V peak
     - signal, high impedance
   * - VCM
     - output
     - VDDA/2
     - reference for the stage ahead, no load current
   * - IREF
     - input
     - 10 µA into the pin
     - bias reference
   * - CLK
     - input
     - 1.2 V, 10 MHz
     - calibration clock
   * - RST_N
     - input
     - 1.2 V
     - calibration starts when it rises
   * - LP, BP, HP, NOTCH
     - output
     - current, VCM ± 0.3 V compliance
     - filter outputs
   * - DONE, SEG, CODE[6:0]
     - output
     - 1.2 V
     - calibration state and result

Between the two parts run code[6:0], half, seg and ph_en (sar_cal to ganta) and cmp (ganta to sar_cal).

Operation
---------

Filtering
~~~~~~~~~

Each conveyor conveys ix = (Vx - Vy)/Rx, the current into its X terminal, to its outputs. cc1 takes VIN on Y and drives n1 (C1), cc2 takes n2 on Y with X held at VCM by a ground buffer, and cc3 takes n1 on Y with its X on a ground buffer of its own. The node equations C1 dV1/dt = -ix1 - ix2 and C2 dV2/dt = ix3 give

.. code-block:: none

   D(s)  = s^2 C1 C2 Rx1 Rx2 + s C2 Rx2 + 1
   LP    = -1/(Rx1 D)        BP = s C2 Rx2/(Rx1 D)
   HP    = -s^2 C1 C2 Rx2/D  NOTCH = -(LP + HP)

so all four outputs have the passband transadmittance 1/Rx1, and with equal bias Q = sqrt(C1/C2) and f0 = 1/(2π Rx sqrt(C1 C2)). C1 is 5 and C2 12 cap_cmim units of 1.11 pF, drawn in one array with a dummy ring in the leaf cell biquad_core (Drawn biquad core). The outputs drive the next stage's load, 1 kΩ and 0.5 pF to VDDA/2 in every bench.

Reset and calibration
~~~~~~~~~~~~~~~~~~~~~

While RST_N is low, sar_cal holds the untrimmed point (seg 0, code 64, half unit on) with ph_en low, so the switched-capacitor resistor and the comparator rest. When RST_N rises:

#. sar_cal raises ph_en and sets code 106, in the overlap of the two seg ranges. The replica conveyor ccr, biased by the same DAC as the core, drives Vd/(4 Rx) into node S, which Csw switched at 10 MHz loads with R_sc = 1/(fclk Csw). After 8 cycles for S to settle and 6 for the trial, the comparator's decision chooses seg.
#. The seven code bits are then decided from the most significant one down, 6 cycles each. Each trial is judged half a step up (the half unit on), so the search rounds to the nearest code; when every trial is rejected, a trial of code 0 at 0.5 tells code 0 from code 1.
#. sar_cal sets the result, turns the half unit off, raises DONE and lowers ph_en. The phases and the comparator stop, so the filter runs without clock spurs.

The loop settles where the replica's Rx equals R_sc/4, so f0 = 4 fclk Csw/(2π sqrt(C1 C2)), with Csw from the balance equation and the extracted node capacitance of n1 and n2 beside C1 and C2. DONE rises 57 or 58 cycles after RST_N (row cal_cycles, 64 at most). The code is held after DONE and does not follow temperature: after a calibration at 27 °C, f0 with the code held misses the f0 row's window at -40 °C and at 85 °C, where the row fails, so the part is to be recalibrated after a change of temperature. To recalibrate, pull RST_N low and release it.

Bias
~~~~

bias_dac gives each conveyor and the replica (84 + code + half/2) units of IREF/100, through cascoded copies with level-shifted switches; seg enables the second slice of every conveyor's input, which halves the current that a given Rx needs, so the two seg ranges cover the bias that the corners need with an overlap between them.

Specification
-------------

The table holds every row of the specification (signoff/ganta.limits.toml and signoff/ganta_core.limits.toml) and the project's own rows (signoff/ganta.toml and signoff/ganta_core.toml) at the four corners: tt (3.3 V, 27 °C), ss_hot (ss, 3.0 V, 85 °C, slow passives), ss_cold (ss, 3.0 V, -40 °C, slow passives) and ff_cold (ff, 3.6 V, -40 °C, fast passives). The logic and flow rows run once, without corners (the logic is judged in Icarus, the flow at its own slow and fast corners), and are listed under tt. f0_mismatch is the 16-sample fixed-seed mismatch run at tt; its sigma is the sample standard deviation over the mean.

.. include:: datasheet_table.rst

The whole-circuit figures come from the extracted core; the headroom row probes devices inside the leaf, which the extracted netlist does not name, so it comes from a deck of the system bench that includes the leaf's schematic. The block benches (comparator, DAC, level shifter, reference) simulate their cells as schematics. The model of the biquad and its calibrated bias, its fit and its records of f0 against temperature and supply and of THD against amplitude and frequency are described in Model of the biquad and its calibration, and the runs at the crossings of the specification's ranges in Runs at the crossings of the ranges.

Curves
------

Each plot is made by ``make datasheet`` from the sign-off run that the table names (system, thd and noise benches), and the THD curve also from the model's record; each PNG names its sources in its metadata.

.. figure:: datasheet_responses.png
   :width: 80 %

   The four output transadmittances after calibration at tt (thick) and at the other three corners (thin), system bench, extracted core.

.. figure:: datasheet_f0.png
   :width: 70 %

   f0 at the untrimmed point (seg 0, code 64) and after calibration at each corner, system bench.

.. figure:: datasheet_calibration.png
   :width: 70 %

   The code against cycles of CLK after RST_N rises at tt, read from the calibration transient's logic outputs, system bench.

.. figure:: datasheet_thd.png
   :width: 70 %

   LP THD against input amplitude at 500 kHz from the model at tt (make model-thd), with the transistors' figure at 200 mV at each corner (thd bench, extracted core).

.. figure:: datasheet_noise.png
   :width: 70 %

   Input-referred noise density of the LP output at tt, from .noise on the whole circuit at the calibrated code (noise bench, extracted core).

.. figure:: layout.png
   :width: 60 %

   The drawn core, biquad_core (make layout-plot).

Known limits
------------

signoff/pending lists every row that is not met, each with its reason and the notes that record the attempts. At the time of the run that the table names, f0 after calibration sits 5 to 9 % below 5 MHz, because the conveyors' outputs lag by about 3 degrees each at 5 MHz and the two-pole fit reads the lag as a lower f0 (note on f0 after calibration), and the response error follows it.
