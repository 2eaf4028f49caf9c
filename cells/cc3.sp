.subckt cc3 Y X ib seg gb n2 BP VDDA VSS
xcore Y X ib seg d2 d4 gb vbp vbn VDDA VSS cc_core       $ two-slice input

* cascoded mirror inputs
xp2d p2s d2 VDDA VDDA sg13_hv_pmos w=16u l=0.5u ng=4 $ low vsg keeps m2 saturated at ss_hot, 3.0 v
xp2k d2 vbp p2s VDDA sg13_hv_pmos w=16u l=0.5u ng=4 $ cascode, same vds as every copy
xn4d n4s d4 VSS VSS sg13_hv_nmos w=6u l=0.5u ng=4 $ 1.5 um fingers, shared by every copy
xn4k d4 vbn n4s VSS sg13_hv_nmos w=6u l=0.5u ng=4        $ cascode of the diode

* i2 folded down and i4 folded up for the +ix outputs
xp2c p2c d2 VDDA VDDA sg13_hv_pmos w=16u l=0.5u ng=4     $ copy of i2, same fingers as xp2d
xp2ck n2a vbp p2c VDDA sg13_hv_pmos w=16u l=0.5u ng=4    $ cascode of the copy
xn2a n2s n2a VSS VSS sg13_hv_nmos w=6u l=0.5u ng=4       $ diode of the folded i2, same fingers as xn4d
xn2ak n2a vbn n2s VSS sg13_hv_nmos w=6u l=0.5u ng=4      $ cascode of the diode
xn4c n4c d4 VSS VSS sg13_hv_nmos w=6u l=0.5u ng=4        $ copy of i4, same fingers as xn4d
xn4ck p4a vbn n4c VSS sg13_hv_nmos w=6u l=0.5u ng=4      $ cascode of the copy
xp4a p4s p4a VDDA VDDA sg13_hv_pmos w=16u l=0.5u ng=4    $ diode of the folded i4, same fingers as xp2d
xp4ak p4a vbp p4s VDDA sg13_hv_pmos w=16u l=0.5u ng=4    $ cascode of the diode

* +ix into n2
xo1p o1p p4a VDDA VDDA sg13_hv_pmos w=16u l=0.5u ng=4    $ unit copy, 1:1
xo1pk n2 vbp o1p VDDA sg13_hv_pmos w=16u l=0.5u ng=4     $ cascode of the copy
xo1n o1n n2a VSS VSS sg13_hv_nmos w=6u l=0.5u ng=4       $ unit copy, 1:1
xo1nk n2 vbn o1n VSS sg13_hv_nmos w=6u l=0.5u ng=4       $ cascode of the copy

* -ix to BP
xo2p o2p d2 VDDA VDDA sg13_hv_pmos w=16u l=0.5u ng=4     $ unit copy, 1:1
xo2pk BP vbp o2p VDDA sg13_hv_pmos w=16u l=0.5u ng=4     $ cascode of the copy
xo2n o2n d4 VSS VSS sg13_hv_nmos w=6u l=0.5u ng=4        $ unit copy, 1:1
xo2nk BP vbn o2n VSS sg13_hv_nmos w=6u l=0.5u ng=4       $ cascode of the copy
.ends cc3
