.subckt cc1 Y X ib seg NOTCH HP VDDA VSS
xcore Y X ib seg d2 d4 nb vbp vbn VDDA VSS cc_core

* mirror inputs, flipped voltage followers that hold d2 and d4 near the rails
* so m2 and m4 keep their drain voltage at the signal peak
xp2d d2 gp VDDA VDDA sg13_hv_pmos w=7.7u l=0.8u ng=4 $ 6.2 um2 for copy matching, short enough for a pole near 180 mhz
xp2k gp vbp d2 VDDA sg13_hv_pmos w=8u l=0.5u $ follower cascode, same density as xrp's load
xp2s gp nb VSS VSS sg13_hv_nmos w=10u l=2u ng=2 $ half unit keeps xp2d on at the trough
xn4d d4 gn VSS VSS sg13_hv_nmos w=6u l=1u ng=4 $ 6 um2 for copy matching, pole near 180 mhz
xn4k gn vbn d4 VSS sg13_hv_nmos w=4u l=0.5u $ follower cascode
xn4s gn ib VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ half unit keeps xn4d on at the trough

* copies carry i + ib/2 on both sides, so the offsets cancel at every output
* their cascodes are twice the follower cascode's density, which leaves each copy about 0.1 v
* more drain voltage than its input at the peak

* i2 folded down
xp2c p2c gp VDDA VDDA sg13_hv_pmos w=7.7u l=0.8u ng=4 $ copy, as xp2d
xp2ck n2s vbp p2c VDDA sg13_hv_pmos w=48u l=0.5u ng=6 $ copy cascode
xn2a n2s fa VSS VSS sg13_hv_nmos w=6u l=1u ng=4 $ fold input, as xn4d
xn2ak fa vbn n2s VSS sg13_hv_nmos w=4u l=0.5u $ fold follower cascode
xn2s fa ib VDDA VDDA sg13_hv_pmos w=20u l=2u $ quarter unit, keeps xn2a on at the trough

* i4 folded up
xn4c n4c gn VSS VSS sg13_hv_nmos w=6u l=1u ng=4 $ copy, as xn4d
xn4ck p4s vbn n4c VSS sg13_hv_nmos w=24u l=0.5u ng=6 $ copy cascode
xp4a p4s fb VDDA VDDA sg13_hv_pmos w=7.7u l=0.8u ng=4 $ fold input, as xp2d
xp4ak fb vbp p4s VDDA sg13_hv_pmos w=8u l=0.5u $ fold follower cascode
xp4s fb nb VSS VSS sg13_hv_nmos w=5u l=2u $ quarter unit, keeps xp4a on at the trough

* -ix to NOTCH
xo1p o1p gp VDDA VDDA sg13_hv_pmos w=7.7u l=0.8u ng=4 $ copy of i2
xo1pk NOTCH vbp o1p VDDA sg13_hv_pmos w=48u l=0.5u ng=6 $ copy cascode
xo1n o1n gn VSS VSS sg13_hv_nmos w=6u l=1u ng=4 $ copy of i4
xo1nk NOTCH vbn o1n VSS sg13_hv_nmos w=24u l=0.5u ng=6 $ copy cascode

* +ix to HP
xo2p o2p fb VDDA VDDA sg13_hv_pmos w=7.7u l=0.8u ng=4 $ copy of the folded i4
xo2pk HP vbp o2p VDDA sg13_hv_pmos w=56u l=0.5u ng=7 $ copy cascode, density of the fold follower
xo2n o2n fa VSS VSS sg13_hv_nmos w=6u l=1u ng=4 $ copy of the folded i2
xo2nk HP vbn o2n VSS sg13_hv_nmos w=28u l=0.5u ng=7 $ copy cascode
.ends cc1
