Wide-space figure blind to notches
==================================

The layout script's own figure for the space beside a wide line printed "no space under 10 um" on Metal5, although the capacitor units' bottom plates are 28.4 um wide and only 1.4 um apart. The figure used a separation check between all shapes and the wide ones, which skips the space between two parts of one merged polygon. Once the plates were strapped together they became one polygon, so every space between them was a notch and went unmeasured.

The figure now takes a space check of the whole layer, which reports notches as well, and keeps the edge pairs that touch an edge of a wide line. A test with two wide plates joined by a strap checks that the 0.5 um notch between them is found. The final leaf gives 1.4 um on Metal5 against 0.6 um needed.
