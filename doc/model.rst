Model of the biquad and its calibration
=======================================

``model/ganta.va`` describes GANTA after calibration: the three conveyors and two capacitors of the biquad ("SIMO Transadmittance Mode Active-C Universal Filter", section 2, equations 1 to 3) at the bias that the successive-approximation loop chooses. OpenVAF compiles it, and it runs in ngspice with VIN and the four current outputs as its pins. It is continuous time, so the search is evaluated from the parameters, as sar_cal ends it with an ideal comparator, and the clocked parts are not in it.

Equations
---------

Each conveyor conveys its X current, ix = (Vx - Vy)/Rx, to its outputs. The node equations of the biquad are

.. code-block:: none

   C1 dV1/dt = -ix1 - ix2 - G1 V1        C2 dV2/dt = ix3 - G2 V2
   LP = -ix2    BP = -ix3    HP = ix1 + ix2    NOTCH = -ix1

with cc1 from VIN to n1, cc2 from n2 to its grounded X and cc3 from n1 to its grounded X. Each X current follows Y - X through one pole (the conveyor's Rx stage, its X follower and, for cc2 and cc3, the ground buffer), and each output follows its X current through a pole of its own and a mirror gain. The X current is (Vy - Vx)/Rx (1 + k2 v + k3 v^2), with v = Vy - Vx, so that the model carries the input cell's second and third order.

The bias comes from the calibration. bias_dac gives i = fixed + unit (code + half/2) to each core conveyor and to the replica. Rx of a conveyor follows

.. code-block:: none

   ln(Rx / rx_ref) = -slope x + bend x^2 + skew x^3,   x = ln(i / i_ref)

for each seg setting, and the replica's Rx at Vd follows a law of the same form. The search decides seg at seg 0 and code 106 with the half unit on, then the seven code bits from the top, each trial judged half a step up, with the trial of code 0 at 0.5 when every other trial was rejected, so that it ends at the nearest code where the replica's Rx equals R_sc/4 = 1/(4 fclk Csw). The core conveyors then run at the DAC's current for that code with the half unit off.

Parameters
----------

The model bench (``benches/model.py``) takes every parameter from block simulations at the corner that it runs, through the corner's models and the drawn leaf's extracted netlist, and reads nothing from another bench's run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - parameters
     - block run
   * - dac_fixed, dac_unit, rep_fixed, rep_unit
     - bias_dac with its level shifters and vref at 50 settings of code and half, ib1 into a copy of a conveyor's input diode and ibr into two, fitted with a straight line (largest error 0.07 units at tt)
   * - rx_ref0 to skew1
     - cc2 on its ground buffer at 12 bias currents across the DAC's range for each seg, small-signal Rx at 10 kHz
   * - rep_ref0 to rep_skew1
     - ccr on its ground buffer with vref, S held at VCMD, Rx = Vd/(4 iout) at the same currents
   * - csw
     - sc_res's cap_cmim measured in AC, with the 25 fF of switch junctions on its top plate that sc_res names beside it
   * - tau_x1 to tau3_bp, a1_notch to a3_bp, k2, k3
     - cc1 with X held at VCM, cc2 and cc3 on their ground buffers, at the bias of the model's own code, each output into the next stage's load: the lag of each X current and of each output against its X current at 5 MHz, the gains at 10 kHz, and cc1's X current over Y - X = -0.3 to 0.3 V in DC. The conveyors are held as the leaf draws them, with the devices as the extraction writes them (pre_layout=0) and the extracted capacitors of their nets (note on the model's conveyors)
   * - c1, c2, g1, g2
     - the extracted leaf, its wells and ground buffers at the model's code, each node driven through 1 uF at 5 MHz with the other held and VIN moved with n1

The bench then compares the model's AC response with the transistors'. Both are fitted with the same two-pole fit of LP and BP, and model_f0 is the model's f0 against the transistors' at the same seg and code, on the whole circuit with the extracted core and the DAC held at that code. A copy of bias_dac's ib2 output at half width is planted as a fault: cc2 then runs on about half the bias of cc1 and cc3, which the model, taking every core copy as equal to ib1, cannot see.

.. list-table:: model_f0 at the model's own code, signoff sim signoff/ganta.toml model on the tree of commit c9ce7ec
   :header-rows: 1

   * - corner
     - seg, code
     - model f0 (MHz)
     - transistors f0 (MHz)
     - model_f0 (%)
     - model Q
     - transistors Q
   * - tt
     - 1, 22
     - 4.478
     - 4.487
     - -0.19
     - 0.749
     - 0.741
   * - ss_hot
     - 1, 100
     - 4.681
     - 4.680
     - 0.03
     - 0.726
     - 0.716
   * - ss_cold
     - 1, 20
     - 4.504
     - 4.511
     - -0.15
     - 0.736
     - 0.729
   * - ff_cold
     - 0, 28
     - 4.581
     - 4.589
     - -0.17
     - 0.720
     - 0.714

Records
-------

Runs too long for CI use the model. They are make targets, and their results are recorded here.

``make -j8 model-f0`` runs the model bench at typical process over five temperatures and three supplies (``benches/records.toml``) and lists the model's f0 after its own calibration, with the transistors' f0 at the same code. On the tree of commit c9ce7ec:

.. list-table::
   :header-rows: 1

   * - temperature, VDDA
     - seg, code
     - model f0 (MHz)
     - transistors f0 (MHz)
     - model_f0 (%)
   * - -40 C, 3.0 V
     - 0, 69
     - 4.641
     - 4.645
     - -0.08
   * - -40 C, 3.3 V
     - 0, 65
     - 4.639
     - 4.643
     - -0.10
   * - -40 C, 3.6 V
     - 0, 62
     - 4.640
     - 4.645
     - -0.13
   * - 0 C, 3.0 V
     - 0, 105
     - 4.702
     - 4.700
     - 0.04
   * - 0 C, 3.3 V
     - 0, 98
     - 4.691
     - 4.692
     - -0.01
   * - 0 C, 3.6 V
     - 0, 94
     - 4.692
     - 4.694
     - -0.04
   * - 27 C, 3.0 V
     - 1, 25
     - 4.496
     - 4.504
     - -0.18
   * - 27 C, 3.3 V
     - 1, 22
     - 4.478
     - 4.487
     - -0.19
   * - 27 C, 3.6 V
     - 1, 20
     - 4.478
     - 4.487
     - -0.20
   * - 55 C, 3.0 V
     - 1, 39
     - 4.528
     - 4.535
     - -0.15
   * - 55 C, 3.3 V
     - 1, 36
     - 4.518
     - 4.526
     - -0.17
   * - 55 C, 3.6 V
     - 1, 34
     - 4.522
     - 4.530
     - -0.18
   * - 85 C, 3.0 V
     - 1, 57
     - 4.578
     - 4.583
     - -0.10
   * - 85 C, 3.3 V
     - 1, 53
     - 4.561
     - 4.567
     - -0.13
   * - 85 C, 3.6 V
     - 1, 50
     - 4.551
     - 4.558
     - -0.14

The calibrated f0 moves by 4.7 % over temperature and by at most 0.4 % with supply. It steps down by about 3.5 % where the search moves from seg 0 to seg 1, between 0 C and 27 C, which the replica's Rx at Vd against the core's small-signal Rx and the conveyors' lag, both of which differ between the seg settings, can explain; neither is located yet. The whole record sits below the f0 row's 4.85 MHz for the cause recorded in the note on f0 after calibration. The model's calibration is ideal, so these figures leave out the comparator and the replica's residual, which moved the transistors' own calibration from code 22 to code 25 at tt.

``make model-thd`` runs the model's transient at 27 C and 3.3 V with a tone at VIN from 500 ohm and takes LP's THD over two periods after 2 us. On the tree of commit c9ce7ec:

.. list-table::
   :header-rows: 1

   * - tone
     - LP THD (%)
   * - 50 mV, 500 kHz
     - 0.063
   * - 100 mV, 500 kHz
     - 0.154
   * - 150 mV, 500 kHz
     - 0.288
   * - 200 mV, 500 kHz
     - 0.470
   * - 250 mV, 500 kHz
     - 0.698
   * - 300 mV, 500 kHz
     - 0.972
   * - 200 mV, 100 kHz
     - 0.475
   * - 200 mV, 200 kHz
     - 0.474
   * - 200 mV, 1 MHz
     - 0.467
   * - 200 mV, 2 MHz
     - 0.505

The thd bench gives 0.49 % on transistors at 200 mV and 500 kHz at tt. The model's distortion is cc1's alone, from its DC transfer at the calibrated bias, and it leaves out the mirrors' and any slewing, which the transistors carry.

Limits
------

The model holds no noise, no clocked part and no supply or substrate path. The replica's Rx is taken at Vd in DC, so the hold-edge residual and the comparator's offset are not in its calibration. The conveyors' lag is one pole each, fitted at 5 MHz; at tt the conveyor block gave cc2's lag into n1 as 2.24 degrees at 5 MHz and 6.75 degrees at 15 MHz, three times as much within 0.2 %.
