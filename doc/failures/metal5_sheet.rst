Metal5 sheet under the capacitor array
======================================

The first drawn leaf put every cap_cmim unit on one Metal5 sheet that carried VSS to all bottom plates. The kit's DRC (signoff run of signoff/ganta_core.toml, drc only) flagged Slt.c.M5, because Metal5 wider than 30 um must be slotted.

Each unit now keeps the bottom plate that its PCell draws (28.4 um square for a 27.2 um unit), and neighbouring plates are joined by 2 um Metal5 straps across the gaps. No shape is then wider than 30 um, and the dummy top plates reach VSS through a short Metal5 tab beside their own MIM. The strapped plates leave 1.4 um of Metal5 space, against 0.6 um needed beside a wide line.
