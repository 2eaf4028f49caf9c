.subckt ccr Y X ib seg gb S VDDA VSS
* replica of cc2's input stage with one quarter output, -ix/4 into S
xcore Y X ib seg d2 d4 nb vbp vbn VDDA VSS cc_core       $ two-slice input, as cc2
xpg gb ib VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ half unit to the ground buffer, as cc2

* mirror inputs, the flipped voltage followers of cc2
xp2d d2 gp VDDA VDDA sg13_hv_pmos w=7.7u l=0.8u ng=4 $ as cc2, one finger a quarter
xp2k gp vbp d2 VDDA sg13_hv_pmos w=8u l=0.5u $ follower cascode, as cc2
xp2s gp nb VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ half unit, as cc2
xn4d d4 gn VSS VSS sg13_hv_nmos w=6u l=1u ng=4 $ as cc2, one finger a quarter
xn4k gn vbn d4 VSS sg13_hv_nmos w=4u l=0.5u $ follower cascode, as cc2
xn4s gn ib VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ half unit, as cc2

* quarter output, built as cc2's output copies so that their errors cancel in f0
xop po gp VDDA VDDA sg13_hv_pmos w=1.925u l=0.8u $ one finger of xp2d
xopk S vbp po VDDA sg13_hv_pmos w=12u l=0.5u ng=2 $ cascode at the copies' density
xon no gn VSS VSS sg13_hv_nmos w=1.5u l=1u $ one finger of xn4d
xonk S vbn no VSS sg13_hv_nmos w=6u l=0.5u $ cascode at the copies' density

* wells of the input slices, drawn as cc2's in the leaf
xwpy Y VDDA VSS isolbox l=8.76u w=6.9u $ m1a, m1b
xwny Y VSS ddnwpsub l=9.26u w=7.14u $ m3a, m3b
xwpx X VDDA VSS isolbox l=8.76u w=6.9u $ m2a, m2b
xwnx X VSS ddnwpsub l=9.26u w=7.14u $ m4a, m4b

* estimated wire loads
cw1 d2 VSS 3f
cw2 d4 VSS 3f
cw3 gp VSS 2f
cw4 gn VSS 2f
cw5 po VSS 2f
cw6 no VSS 2f
.ends ccr
