Isolated hv NMOS
================

The input devices M1 and M2 of every conveyor sit in isolated p-wells tied to their sources, as the GANTA design review asks in finding R2. The cell iso_nmos holds one such device, drawn the way the conveyors will draw it, so that the extraction of the well could be checked before cc_core relies on it.

Layout
------

``layout/iso_nmos.py`` writes ``build/gds/iso_nmos.gds``. The kit's isolbox PCell (l = 8 um, w = 7 um, contacts on all four sides) draws the nBuLay, the 1.05 um NWell ring with its n+ ring, and the Recog.diode marker and isolbox text that the kit's LVS deck looks for. The 5.9 um by 4.9 um hole in the ring is the isolated p-well. It holds one nmosHV PCell (w = 2.5 um, l = 1 um, ng = 2) with its two gates strapped in poly, and a p+ tap joined to both sources on Metal1. A p+ tap outside the ring is the substrate contact. The cell measures 9.38 um by 7.0 um (65.66 um²), so the isolbox size estimated in cc_core (l = 8u, w = 7u) holds for one device of this size.

The well tap is drawn by hand rather than with the ptap1 PCell. The PCell labels its tap sub! on the Substrate layer, and a flat Magic extraction then names the isolated well sub!, a global name.

.. list-table::
   :header-rows: 1

   * - Port
     - Shape
     - Connects
   * - d
     - Metal1
     - drain
   * - g
     - Metal1
     - both gates
   * - s
     - Metal1
     - both sources and the isolated p-well
   * - ISO
     - Metal1 contact ring
     - NWell ring and nBuLay
   * - VSS
     - Metal1
     - substrate

The schematic ``cells/iso_nmos.sp`` has the same form as xm1a and xw1a in cc_core: one sg13_hv_nmos with its bulk on s, and an isolbox from s to ISO to VSS with l = 8u and w = 7u.

Commands
--------

Every command was run from the project's root. The configuration ``layout/iso_nmos.toml`` is of kind analog with the four corners of the specification. Its variable schematic lets a variant of the schematic stand in.

.. code-block:: sh

   export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
   klayout -zz -r layout/iso_nmos.py

   signoff run layout/iso_nmos.toml --only drc,lvs -j 2
   signoff extract layout/iso_nmos.toml iso_nmos

   # the same cell without its isolbox, for Magic
   mkdir -p build/dev/iso_deck
   sed '/isolbox/d' cells/iso_nmos.sp > build/dev/iso_deck/iso_nmos_mos.sp
   signoff extract layout/iso_nmos.toml iso_nmos -D schematic=build/dev/iso_deck/iso_nmos_mos.sp
   signoff run layout/iso_nmos.toml --only drc,lvs -j 2 -D schematic=build/dev/iso_deck/iso_nmos_mos.sp

   # the kit's KLayout deck, which reads CDL and needs absolute paths
   sed -e 's/^xm /Mm /' -e 's/^xw /Dw /' cells/iso_nmos.sp > build/dev/iso_deck/iso_nmos.cdl
   klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs \
       -rd input=$PWD/build/gds/iso_nmos.gds -rd topcell=iso_nmos \
       -rd schematic=$PWD/build/dev/iso_deck/iso_nmos.cdl \
       -rd report=$PWD/build/dev/iso_deck/iso_nmos.lvsdb \
       -rd target_netlist=$PWD/build/dev/iso_deck/iso_nmos.cir \
       -rd run_mode=flat -rd thr=1 -rd top_lvl_pins=true > build/dev/iso_deck/deck.log 2>&1

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - signoff drc
     - Pass, no violation in the kit's KLayout deck. Antenna and density rules were not run.
   * - signoff lvs, true schematic
     - Fail: "in the schematic, xw uses isolbox, which is neither a defined subcircuit nor a device of the kit". signoff notes that it sent the cell to the kit's KLayout deck for its isolbox, but its own schematic reader knows no isolbox. Written as a D line, the isolbox fails the same way.
   * - signoff extract, true schematic
     - Refused: "Magic can't extract the isolbox of iso_nmos: name the project's own netlist as its 'extracted'". No netlist is written.
   * - signoff extract, without isolbox
     - Written. Two fingers of sg13_hv_nmos (w = 1.25u, l = 1u), each with its bulk on s. VSS is a separate net. No diode appears. ISO carries only wiring capacitance (0.76 fF to VSS, 0.65 fF to s).
   * - signoff lvs, without isolbox
     - Pass, 1 device and 5 ports match after the fingers are merged.
   * - kit's KLayout deck, CDL
     - The device matches (W = 2.5u, L = 1u, bulk on s) and an isolbox is extracted with a = 56p, p = 30u, S on s and Bn on VSS. Its I terminal is an unnamed net, so the comparison fails on "Port mismatch '$2' vs. 'ISO'" alone.

In Magic's extraction the isolated well is a node of its own (type pw) that the tap joins to s, and the ring is a dnwell node named ISO. Magic keeps the well off the substrate because of the nBuLay. With the nBuLay deleted from a copy of the flattened GDS, the same extraction gives both fingers their bulk on the substrate node, so s and VSS become one net.

The kit's deck connects the isolbox's I terminal to the nBuLay and to nothing else. The ring's n+ lies under Recog.diode, which keeps it out of the deck's n-taps, and the NWell is never connected to the nBuLay. The ISO label therefore sits on a net with no device, and no drawing can join it to the isolbox.

Simulation
----------

The isolbox that Magic drops is not small. With s at 1.5 V and ISO at 3.3 V (tt), the kit's model gives 23.6 fF from the p-well to the isolation and 36.7 fF in all on ISO for an 8 um by 7 um box. A netlist extracted by Magic without it leaves that capacitance off Y and X.

The model must not be left to find a weakly driven p-well on its own. An isolbox alone, with its p-well returned to ground through 75 kΩ and ISO at 3.3 V, settles at -6.36 V in an ngspice operating point, and its inner edge diode reports a current of about 4e13 A. iso_nmos with the same return, d at 3.3 V and g at 2.3 V settles with s near -2.9 V. A .nodeset of 1.5 V on s gives the expected point (s = 1.37 V, 18 uA, about 25 pA into ISO).

Conclusion
----------

The layout is DRC clean and the device extracts with a separate bulk net tied to its source, in Magic and in the kit's deck. signoff cannot judge a cell that holds an isolbox. Its LVS stops on the schematic, and its extraction asks for a netlist of the project's own. Magic does not extract the isolation junctions, and the kit's deck extracts them with a floating isolation terminal. Until that changes, the smallest check that stands in is the pair of runs above: signoff's own lvs and extract on the schematic without its isolbox, which proves the device and its separate bulk, and the kit's KLayout deck on the CDL form, which must find exactly the one isolbox with a = 56p, S on s and Bn on VSS, and whose only difference is the ISO port. A drawn cell with an isolbox can then be simulated with its junctions only from a netlist of the project's own, given as its extracted netlist. Whether signoff accepts such a netlist with an isolbox in it was not tried.
