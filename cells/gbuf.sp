.subckt gbuf in fb out ibias VDDA VSS
* holds a conveyor's x at in (vcm): ota around a class-ab follower
* fb senses the x node, tied to out at the level above and opened only to measure the loop
* bias follows the conveyor's own, so zout tracks rx over the corners

* bias
xnd ibias ibias VSS VSS sg13_hv_nmos w=3u l=2u ng=1 $ input diode, one unit
xnt tail ibias VSS VSS sg13_hv_nmos w=6u l=2u ng=2 $ ota tail, two units
xnp pd ibias VSS VSS sg13_hv_nmos w=3u l=2u ng=1 $ feeds the pmos diode
xpd pd pd VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4 $ pmos diode, one unit
xps g1 pd VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4 $ top source of m1
xns g3 ibias VSS VSS sg13_hv_nmos w=3u l=2u ng=1 $ bottom sink of m3

* error amplifier
xi1 da in tail tail sg13_hv_nmos w=8u l=1u ng=2 $ pair in a shared isolated p-well, low offset
xi2 yb fb tail tail sg13_hv_nmos w=8u l=1u ng=2          $ matched to xi1
xl1 da da VDDA VDDA sg13_hv_pmos w=6u l=1u ng=2 $ mirror load
xl2 yb da VDDA VDDA sg13_hv_pmos w=6u l=1u ng=2          $ mirror load
xwi tail VDDA VSS isolbox l=14u w=10u $ estimated well of the pair

* class-ab follower
xm1 g1 g1 yb yb sg13_hv_nmos w=4u l=1u ng=2              $ follower input diode, as in the conveyors
xm3 g3 g3 yb yb sg13_hv_pmos w=12u l=1u ng=4             $ follower input diode
xm2 VDDA g1 out out sg13_hv_nmos w=8u l=1u ng=4 $ twice m1, quiescent two units
xm4 VSS g3 out out sg13_hv_pmos w=24u l=1u ng=8          $ twice m3
xw1 yb VDDA VSS isolbox l=8u w=7u $ estimated wells
xw3 yb VSS ddnwpsub l=9u w=16u                           $ estimated n-well of m3
xw2 out VDDA VSS isolbox l=10u w=9u                      $ estimated p-well of m2
xw4 out VSS ddnwpsub l=10u w=28u                         $ estimated n-well of m4
.ends gbuf
