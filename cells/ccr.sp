.subckt ccr Y X ib seg gb S VDDA VSS
* replica of cc2's input stage with one quarter output, -ix/4 into S
xcore Y X ib seg d2 d4 gb vbp vbn VDDA VSS cc_core       $ two-slice input

* cascoded mirror inputs
xp2d p2s d2 VDDA VDDA sg13_hv_pmos w=16u l=0.5u ng=4 $ low vsg keeps m2 saturated at ss_hot, 3.0 v
xp2k d2 vbp p2s VDDA sg13_hv_pmos w=16u l=0.5u ng=4 $ cascode, same vds as every copy
xn4d n4s d4 VSS VSS sg13_hv_nmos w=6u l=0.5u ng=4 $ 1.5 um fingers, shared by every copy
xn4k d4 vbn n4s VSS sg13_hv_nmos w=6u l=0.5u ng=4        $ cascode of the diode

* quarter output, one finger of each mirror device
xop po d2 VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1        $ one finger of xp2d, a quarter
xopk S vbp po VDDA sg13_hv_pmos w=4u l=0.5u ng=1 $ cascode, output resistance above 12 mohm at VCMD
xon no d4 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1        $ one finger of xn4d, a quarter
xonk S vbn no VSS sg13_hv_nmos w=1.5u l=0.5u ng=1        $ cascode, one finger
.ends ccr
