.subckt cc_core Y X ib sega d2 d4 gb vbp vbn VDDA VSS
* two-slice translinear input, rx = 1/(gm2 + gm4)
* d2 and d4 return the currents of m2 and m4 to the mirrors of each conveyor

* seg decode
xsegi segb sega VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic inverter, slow edges are fine
xsegn segb sega VSS VSS sg13_hv_nmos w=0.5u l=0.5u       $ logic inverter

* bias input, two half units so that one half can be steered
xpb1 ib ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ half unit, vov about 0.15 v for top headroom
xpb2 ib ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2         $ second half unit
xpa ta ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ top half a, always slice 1
xpbb tb ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ top half b, steered by seg
xpc1 nb ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ full unit into the bottom diode
xpc2 nb ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2         $ second half of the bottom feed
xpg1 gb ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ one unit to the ground buffer
xpg2 gb ib VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2         $ second half of the buffer bias
xnb1 nb nb VSS VSS sg13_hv_nmos w=3u l=2u ng=1 $ bottom diode, half unit
xnb2 nb nb VSS VSS sg13_hv_nmos w=3u l=2u ng=1           $ second half of the bottom diode
xna ba nb VSS VSS sg13_hv_nmos w=3u l=2u ng=1 $ bottom half a, always slice 1
xnbb bb nb VSS VSS sg13_hv_nmos w=3u l=2u ng=1 $ bottom half b, steered by seg

* cascode bias for the mirrors, a quarter unit each
xpq1 nq ib VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 $ quarter unit
xnq nq nq VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1          $ quarter unit diode
xpq2 vbn ib VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1        $ quarter unit into the vbn diode
xnbn vbn vbn VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ vov about 0.4 v, leaves 0.3 v across each mirror device
xnq2 vbp nq VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1        $ quarter unit out of the vbp diode
xpbp vbp vbp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ vov about 0.4 v

* steering of half b
xsw1 g1a VSS ta VDDA sg13_hv_pmos w=4u l=0.5u $ always on, matches the steering drop
xst1 g1a sega tb VDDA sg13_hv_pmos w=4u l=0.5u           $ steers half b to slice a at seg 0
xst2 g1b segb tb VDDA sg13_hv_pmos w=4u l=0.5u           $ steers half b to slice b at seg 1
xsn1 g3a VDDA ba VSS sg13_hv_nmos w=2u l=0.5u $ always on, matches the steering drop
xsn2 g3a segb bb VSS sg13_hv_nmos w=2u l=0.5u            $ steers half b to slice a at seg 0
xsn3 g3b sega bb VSS sg13_hv_nmos w=2u l=0.5u            $ steers half b to slice b at seg 1

* clamps of the idle slice
* the gates are tied to y rather than a rail, since a rail would forward-bias the drains into their source-tied wells
xcl1 g1b segb Y VSS sg13_hv_nmos w=1u l=0.5u $ m1b and m2b off
xcl3 g3b sega Y VDDA sg13_hv_pmos w=2u l=0.5u $ m3b and m4b off

* slice a
xm1a g1a g1a Y Y sg13_hv_nmos w=2.5u l=1u ng=2 $ isolated p-well on y, vov 0.25 to 0.45 v over the corners
xm2a d2 g1a X X sg13_hv_nmos w=2.5u l=1u ng=2 $ isolated p-well on x, matched to m1a
xm3a g3a g3a Y Y sg13_hv_pmos w=7.5u l=1u ng=4 $ n-well on y, mobility ratio about 3
xm4a d4 g3a X X sg13_hv_pmos w=7.5u l=1u ng=4 $ n-well on x

* slice b
xm1b g1b g1b Y Y sg13_hv_nmos w=2.5u l=1u ng=2           $ slice b, equal to slice a
xm2b d2 g1b X X sg13_hv_nmos w=2.5u l=1u ng=2            $ slice b
xm3b g3b g3b Y Y sg13_hv_pmos w=7.5u l=1u ng=4           $ slice b
xm4b d4 g3b X X sg13_hv_pmos w=7.5u l=1u ng=4            $ slice b

* well junctions, estimated drawn sizes
xw1a Y VDDA VSS isolbox l=8u w=7u $ p-well of m1a in its n-isolation
xw2a X VDDA VSS isolbox l=8u w=7u                        $ estimated p-well of m2a
xw1b Y VDDA VSS isolbox l=8u w=7u                        $ estimated p-well of m1b
xw2b X VDDA VSS isolbox l=8u w=7u                        $ estimated p-well of m2b
xw3a Y VSS ddnwpsub l=9u w=16u $ n-well of m3a to substrate
xw4a X VSS ddnwpsub l=9u w=16u                           $ n-well of m4a
xw3b Y VSS ddnwpsub l=9u w=16u                           $ n-well of m3b
xw4b X VSS ddnwpsub l=9u w=16u                           $ n-well of m4b
.ends cc_core
