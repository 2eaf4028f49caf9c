.subckt gbuf in fb out ibias VDDA VSS
* holds a conveyor's x at in (vcm): ota around a class-ab follower
* fb senses the x node, tied to out at the level above and opened only to measure the loop
* bias follows the conveyor's own, so zout tracks rx over the corners

* bias, half a conveyor unit in
xnd ibias ibias VSS VSS sg13_hv_nmos w=8u l=2u $ input diode, vgt 0.35 v at the largest bias
xnt tail ibias VSS VSS sg13_hv_nmos w=64u l=2u ng=8 $ ota tail, two conveyor units a side: the pair's gm sets the noise at x
xnp pd ibias VSS VSS sg13_hv_nmos w=8u l=2u $ feeds the pmos diode
xpd pd pd VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 $ pmos diode
xps g1 pd VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 $ top source of m1, 0.5 v left at ss_hot
xns g3 ibias VSS VSS sg13_hv_nmos w=8u l=2u $ bottom sink of m3

* error amplifier
xi1 da in tail tail sg13_hv_nmos w=80u l=1u ng=10 $ weak inversion for gm, its noise reaches the filter input
xi2 yb fb tail tail sg13_hv_nmos w=80u l=1u ng=10 $ matched to xi1, shares its isolated p-well
xl1 da da VDDA VDDA sg13_hv_pmos w=56u l=2u ng=8 $ mirror load, vgt below 0.5 v at the largest bias
xl2 yb da VDDA VDDA sg13_hv_pmos w=56u l=2u ng=8 $ mirror load
xcc yb VSS cap_cmim w=12u l=12u $ larger with the pair's gm doubled; least margin 47.6 deg at tt and ff_cold, 45.2 with a 7.1 um square
xwi tail VDDA VSS isolbox l=12u w=44u $ estimated well of the pair

* class-ab follower
xm1 g1 g1 yb yb sg13_hv_nmos w=2u l=1u $ follower input diode, as in the conveyors
xm3 g3 g3 yb yb sg13_hv_pmos w=6u l=1u ng=2 $ follower input diode
xm2 VDDA g1 out out sg13_hv_nmos w=8u l=1u ng=4 $ four times m1, quiescent one conveyor unit
xm4 VSS g3 out out sg13_hv_pmos w=24u l=1u ng=8 $ four times m3
xw1 yb VDDA VSS isolbox l=6.5u w=6u $ estimated wells
xw3 yb VSS ddnwpsub l=8u w=8u $ estimated n-well of m3
xw2 out VDDA VSS isolbox l=8u w=9u $ estimated p-well of m2
xw4 out VSS ddnwpsub l=10u w=28u $ estimated n-well of m4

* estimated wire loads
cwda da VSS 3f
cwyb yb VSS 4f
cwtail tail VSS 3f
cwg1 g1 VSS 3f
cwg3 g3 VSS 3f
cwpd pd VSS 2f
.ends gbuf
