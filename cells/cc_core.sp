.subckt cc_core Y X ib sega d2 d4 nb vbp vbn VDDA VSS
* two-slice translinear input, rx = 1/(gm2 + gm4)
* d2 and d4 return the currents of m2 and m4 to the mirror inputs of each conveyor

* seg decode
xsegi segb sega VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic inverter, slow edges are fine
xsegn segb sega VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ logic inverter

* bias, one finger a quarter unit
* the input diode has narrower fingers, so every copy carries 1.75 times the dac current and the
* calibrated codes sit inside the dac's range at every corner
xpb ib ib VDDA VDDA sg13_hv_pmos w=45.72u l=2u ng=4
xpa g1a ib VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ half unit to slice a, vdsat 0.13 v at ss_hot
xpba g1a pga VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ second half to slice a at seg 0
xpbb g1b pgb VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ second half to slice b at seg 1
xpc nb ib VDDA VDDA sg13_hv_pmos w=80u l=2u ng=4 $ unit into the bottom diode
xnb nb nb VSS VSS sg13_hv_nmos w=20u l=2u ng=4 $ unit diode, narrow for low gm
xna g3a nb VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ half unit from slice a, vdsat 0.2 v at ss_hot
xnba g3a nga VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ second half from slice a at seg 0
xnbb g3b ngb VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ second half from slice b at seg 1

* seg switches the gates of the second half units, so no switch sits in a slice's current path
xgpa pga sega ib VDDA sg13_hv_pmos w=4u l=0.5u $ wide, its thermal noise reaches the gate
xgpo pga segb VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ pull-up, off
xgpb pgb segb ib VDDA sg13_hv_pmos w=4u l=0.5u $ as xgpa
xgpf pgb sega VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ pull-up, off
xgna nga segb nb VSS sg13_hv_nmos w=2u l=0.5u $ as xgpa
xgno nga sega VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ pull-down, off
xgnb ngb sega nb VSS sg13_hv_nmos w=2u l=0.5u $ as xgpa
xgnf ngb segb VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ pull-down, off

* cascode bias of the mirror inputs
* each diode runs at about four times the mirror current density, so vbp and vbn leave every
* mirror device its drain saturation voltage at the signal peak and move with it over the corners
xrp vbp vbp VDDA VDDA sg13_hv_pmos w=0.3u l=0.95u $ sets the pmos mirror drains about 0.5 v below vdda
xrps vbp nb VSS VSS sg13_hv_nmos w=5u l=2u $ quarter unit
xrn vbn vbn VSS VSS sg13_hv_nmos w=0.3u l=1.85u $ sets the nmos mirror drains about 0.45 v above vss
xrns vbn ib VDDA VDDA sg13_hv_pmos w=20u l=2u $ quarter unit

* idle slice clamps
* the gates are tied to y rather than a rail, since a rail would forward-bias the drains into their source-tied wells
xcl1 g1b segb Y VSS sg13_hv_nmos w=0.5u l=0.5u $ m1b and m2b off
xcl3 g3b sega Y VDDA sg13_hv_pmos w=1u l=0.5u $ m3b and m4b off

* slice a, alone at seg 0 (fast corners, vgt about 0.35 v)
xm1a g1a g1a Y Y sg13_hv_nmos w=2.4u l=1u $ p-well on y, l = 1 um keeps the gate load on n1 and n2 small
xm2a d2 g1a X X sg13_hv_nmos w=2.4u l=1u $ p-well on x, matched to m1a
xm3a g3a g3a Y Y sg13_hv_pmos w=10.8u l=1u ng=2 $ n-well on y, 4.5 times m1a cancels hd2 at seg 0
xm4a d4 g3a X X sg13_hv_pmos w=10.8u l=1u ng=2 $ n-well on x, matched to m3a

* slice b, added at seg 1 (tt and slow corners, lower vgt)
xm1b g1b g1b Y Y sg13_hv_nmos w=2.9u l=1u $ wider than slice a, so ss_hot calibrates inside its headroom
xm2b d2 g1b X X sg13_hv_nmos w=2.9u l=1u $ matched to m1b
xm3b g3b g3b Y Y sg13_hv_pmos w=10u l=1u ng=2 $ p/n 3.4, so slices a and b together cancel hd2 at seg 1
xm4b d4 g3b X X sg13_hv_pmos w=10u l=1u ng=2 $ matched to m3b
.ends cc_core
