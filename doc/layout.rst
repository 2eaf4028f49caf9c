Drawn biquad core
=================

The leaf cell biquad_core holds the three conveyors cc1, cc2 and cc3 with C1 and C2. It is written by ``layout/biquad_core.py``, a klayout.db script that uses the kit's PCells from the SG13_dev library. The script reads W, L and ng of every device from the cell files when it runs, so a change of size in ``cells/`` needs no change of the script. Devices are placed by instance name from the tables at the top of the script, and a device that is missing from the tables, or whose bulk does not match the well of its row, stops the script.

.. image:: layout.png
   :width: 60 %

Structure
---------

One cc_core cell is drawn once and placed in each conveyor cell. Every row of devices has a channel of Metal3 tracks above it, one track for each net in the row, and every pin rises to its track on a Metal2 stub. Nets that reach more than one channel, and the ports, run on vertical Metal4 trunks. All devices face the same way. The mirror copies of a conveyor are tiles of one row, with a dummy at each end and an n-well tie in the middle of the PMOS rows.

The wells of M1 to M4 form the two lowest rows of cc_core: the isolated p-wells of M1 and M2, and above them the n-wells of M3 and M4. The Y group sits at the left end of the core and the X group at the right end. cc1 places its core at its right edge and cc3 at its left edge, so cc1's X wells and cc3's Y wells meet and are drawn as one isolated p-well and one n-well on n1. The conveyors' ports leave at the bottom edge into the port channel of the leaf, which lies below the wells. The capacitor array lies below the port channel.

Capacitors
----------

C1 and C2 are built from equal cap_cmim units, placed nearest the centre in the order C1, then C2, inside a ring of dummy units whose plates are tied to VSS. A slot of the inner grid that is left over stays empty, because a dummy inside the array has no room to tie its top plate. Each unit's bottom plate is strapped to its neighbours on Metal5. TopMetal2 tracks in the gaps between columns alternate between n1 and n2, and each unit is tapped from the track of its own net beside it. Both buses lie on the side of the array that faces the port channel, n1 on TopMetal1 and n2 on TopMetal2.

Ports
-----

Every port is a Metal3 track of the port channel with a label on it.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects
   * - VIN, n1, n2
     - Y and X of the conveyors, C1 (n1), C2 (n2)
   * - x2, x3
     - X of cc2 and cc3, for the ground buffers one level up
   * - gb2, gb3
     - ground buffer bias outputs of cc2 and cc3
   * - LP, BP, HP, NOTCH
     - conveyor outputs
   * - ib1, ib2, ib3, seg
     - bias inputs and the slice select (sega level)
   * - iso
     - every isolation ring, and nothing else
   * - VDDA, VSS
     - supplies, substrate ties, dummy capacitor plates

Wells and rings
---------------

The script writes ``layout/biquad_core_wells.sp``, a subcircuit with one isolbox for each isolated p-well and one ddnwpsub for each source-tied n-well, with the drawn sizes. It belongs one level above the leaf, with iso tied to VDDA, because signoff's LVS refuses an isolbox in the schematic. The script also counts the rings in the layout (nBuLay under the isolbox marker) against the isolbox junctions that it writes, and traces the metal from each ring's Metal1 to its label. It stops when the counts differ or when a ring is on any net but iso. LVS cannot make the second check, because a ring carries no device: with every ring tied to VSS and the iso track left open, signoff's LVS still matched.

.. list-table::
   :header-rows: 1

   * - Well
     - Net
     - l by w (um)
     - Holds
   * - isolbox
     - VIN
     - 8.76 by 6.9
     - cc1 M1a, M1b
   * - isolbox
     - n1
     - 20.62 by 6.9
     - cc1 M2a, M2b, cc3 M1a, M1b
   * - isolbox
     - x3, n2, x2
     - 8.76 by 6.9 each
     - cc3 M2, cc2 M1, cc2 M2
   * - ddnwpsub
     - VIN
     - 9.26 by 7.14
     - cc1 M3a, M3b
   * - ddnwpsub
     - n1
     - 22.28 by 7.14
     - cc1 M4a, M4b, cc3 M3a, M3b
   * - ddnwpsub
     - x3, n2, x2
     - 9.26 by 7.14 each
     - cc3 M4, cc2 M3, cc2 M4

Rule figures of the script
--------------------------

The script measures two of the kit's rules itself, through ``layout/rules.py``, and fails when either is broken. The first is the largest distance from N+ diffusion outside an n-well to a p+ tie in the same p-well (LU.b, at most 20 um). The second is the least space beside a wide line on Metal1 to Metal5 and TopMetal2, where notches within one merged shape count too. The table gives the figures of the leaf at the commit that carries this page.

.. list-table::
   :header-rows: 1

   * - Rule
     - Needed
     - Drawn
   * - LU.b, N+ to a substrate or well tie
     - at most 20 um
     - 15.93 um
   * - Metal1 wider than 0.3 um, run above 1 um
     - 0.22 um
     - no wide line with a run above 1 um (only 0.4 um ring pads)
   * - Metal2 and Metal3 wider than 0.39 um
     - 0.24 um
     - no line this wide
   * - Metal4 wider than 0.39 um, run above 1 um
     - 0.24 um
     - 0.77 um
   * - Metal5 wider than 0.39 um, run above 1 um
     - 0.24 um
     - 1.40 um
   * - Metal5 wider than 10 um, run above 10 um
     - 0.6 um
     - 1.40 um
   * - TopMetal2 wider than 5 um, run above 50 um
     - 5 um
     - no line this wide

Results
-------

The sign-off configuration is ``signoff/ganta_core.toml`` (kind analog). It lists cc1, cc2, cc3 and cc_core as cells without layout, so that their subcircuits reach the leaf's schematic, and holds the row core_q. Its core bench (``benches/core_q.py``) simulates the extracted leaf with the drawn junctions, both ground buffers, the reference and bias_dac at seg 0 and code 64 from IREF, VIN through 500 ohm and the next stage's load on every output. Q comes from a two-pole fit of LP and BP from 1 MHz to 10 MHz. The capacitance on n1 and n2 besides C1 and C2 is read at 5 MHz from an AC test current into one node, with the other node held through 1 F and the cap_cmim units taken out of the netlist. The loop is then open and the operating point unchanged, and the figure also carries the conveyors' own reactive part.

The figures below come from runs of the leaf drawn from the conveyor files of the current topology (cc_core with the 32 um input diode).

.. list-table::
   :header-rows: 1

   * - Corner
     - q
     - f0 (MHz)
     - n1, seg 0 (fF)
     - n2, seg 0 (fF)
     - n1, seg 1 (fF)
     - n2, seg 1 (fF)
   * - tt
     - 0.710
     - 3.92
     - 424
     - 399
     - 394
     - 411
   * - ss_hot
     - 0.681
     - 3.00
     - 433
     - 404
     - 403
     - 413
   * - ss_cold
     - 0.697
     - 3.98
     - 423
     - 399
     - 393
     - 411
   * - ff_cold
     - 0.728
     - 5.21
     - 413
     - 395
     - 382
     - 409

signoff's DRC gives no error and its LVS matches 194 devices and 18 ports. The kit's KLayout LVS on the CDL form, with the isolbox junctions added (``make layout-lvs``), matches as well, with the five isolbox diodes extracted at the drawn areas. Two layout faults are planted. ``tests/faults/cap_unit_on_n2.patch`` taps one C1 unit from the n2 track and is caught by signoff's LVS. ``tests/faults/rings_on_vss.patch`` ties every isolation ring to VSS and is caught by the layout script's trace of the rings. ``signoff run signoff/ganta_core.toml`` passes as a whole (DRC, LVS, extraction, core_q at the four corners and both faults).

The capacitance on n1 is 7.6 % of C1 at tt, against the 3.5 % that the design review allows. The wiring of the leaf carries 161 fF of it, and the devices and wells of the three conveyor terminals on n1 carry the rest. Going from seg 0 to seg 1 takes 30 fF off n1 and adds 12 fF to n2, which moves f0 by about 0.22 % against the 0.2 % allowed.

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make layout``
     - writes ``build/gds/biquad_core.gds`` and the junction file, and prints the rule figures
   * - ``make layout-lvs``
     - the kit's KLayout LVS on the CDL form, log in ``build/layout/lvs``
   * - ``make layout-test``
     - tests of the rule figures
   * - ``make layout-plot``
     - redraws ``doc/layout.png``
   * - ``signoff run signoff/ganta_core.toml``
     - DRC, LVS, extraction, core_q at every corner and the planted faults

``CELLS=FOLDER`` (make) and ``-D cells=FOLDER`` (signoff) read the cell files from another folder.

Known limits
------------

M1 and M2 of a conveyor sit at the two ends of cc_core's lowest row, about 29 um apart, because the n1 wells of cc1 and cc3 must meet across the conveyors. A core drawn narrower, with M1 and M2 12 um apart, coupled more wiring onto n1 and raised its capacitance by 50 fF, so the wider core was kept. At the sizes of M1 and M2 the random mismatch outweighs a gradient over that distance.
