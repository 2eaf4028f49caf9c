.subckt ccr Y X ib seg gb S VDDA VSS
* replica of cc2's input stage, two cells in parallel with one eighth output, -ix/4 of one cell into S
* The two cells average their input devices' offsets. ib carries two dac units, one into each cell's
* bias diode, so each cell runs at the core's density and calibration matches rx of one cell to R_sc/4.
xcore Y X ib seg d2 d4 nb vbp vbn VDDA VSS cc_core       $ two-slice input, as cc2
xcore2 Y X ib seg d2 d4 nb2 vbp2 vbn2 VDDA VSS cc_core   $ second cell, its own bias diodes on the shared ib
xpg gb ib VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 $ half unit to the ground buffer, as cc2

* mirror inputs, the flipped voltage followers of cc2
xp2d d2 gp2 VDDA VDDA sg13_hv_pmos w=46.2u l=2.4u ng=24 $ two cells of cc2's w/l and overdrive, three times as long: copy matching goes as 1/l
xp2k gp2 vbp d2 VDDA sg13_hv_pmos w=16u l=0.5u ng=2 $ follower cascode, two of cc2's at its density
xp2s gp2 nb VSS VSS sg13_hv_nmos w=20u l=2u ng=4 $ two half units, one a cell
xn4d d4 gn4 VSS VSS sg13_hv_nmos w=36u l=3u ng=24 $ two cells of cc2's w/l and overdrive, three times as long, as xp2d
xn4k gn4 vbn d4 VSS sg13_hv_nmos w=8u l=0.5u ng=2 $ follower cascode, two of cc2's at its density
xn4s gn4 ib VDDA VDDA sg13_hv_pmos w=80u l=2u ng=4 $ two half units, one a cell

* wells of the input slices, drawn as cc2's in the leaf, one set a cell
xwpy Y VDDA VSS isolbox l=8.76u w=6.9u $ m1a, m1b
xwny Y VSS ddnwpsub l=9.26u w=7.14u $ m3a, m3b
xwpx X VDDA VSS isolbox l=8.76u w=6.9u $ m2a, m2b
xwnx X VSS ddnwpsub l=9.26u w=7.14u $ m4a, m4b
xwpy2 Y VDDA VSS isolbox l=8.76u w=6.9u $ m1a, m1b of xcore2
xwny2 Y VSS ddnwpsub l=9.26u w=7.14u $ m3a, m3b of xcore2
xwpx2 X VDDA VSS isolbox l=8.76u w=6.9u $ m2a, m2b of xcore2
xwnx2 X VSS ddnwpsub l=9.26u w=7.14u $ m4a, m4b of xcore2

* one eighth output, three of the 24 fingers of each mirror device
* Each cascode gate is driven by an amplifier that holds the copy's drain at its diode's drain (po at d2,
* no at d4). The copy then has exactly the vds of its diode whatever S does, and the output resistance is
* the cascode's times the amplifier's gain. With plain cascodes the copy's drain sat 1 mV off its diode's,
* at a vds of only 0.11 V.
xop po gp2 VDDA VDDA sg13_hv_pmos w=5.775u l=2.4u ng=3   $ three fingers of xp2d, an eighth
xopk S gp po VDDA sg13_hv_pmos w=4u l=0.5u ng=1          $ regulated cascode
xon no gn4 VSS VSS sg13_hv_nmos w=4.5u l=3u ng=3         $ three fingers of xn4d, an eighth
xonk S gn no VSS sg13_hv_nmos w=1.5u l=0.5u ng=1         $ regulated cascode

* amplifier of the pmos cascode: nmos pair with inputs near VDDA, then a pmos gain stage, so that the copy's
* drain follows its diode's. It was sized for a copy in triode, where 1 mV of vds error is 1 % of its current;
* an operating point at tt, seg 1, code 36 with the single-finger copies showed xop saturated (vds 0.57 V,
* vdsat 0.41 V), and the current moved 0.018 % for 1 mV at xap1's gate
xat at vbn VSS VSS sg13_hv_nmos w=1u l=2u ng=1           $ tail, copy of the vbn diode
xap1 ap po at VSS sg13_hv_nmos w=8u l=2u ng=2            $ diode side, large area for offset
xap2 ay d2 at VSS sg13_hv_nmos w=8u l=2u ng=2           $ output side, matches xap1
xal1 ap ap VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1         $ mirror load
xal2 ay ap VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1         $ mirror load
xag gp ay VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1          $ gain stage, twice xal1 for no systematic offset
xal3 gp vbn VSS VSS sg13_hv_nmos w=1u l=2u ng=1          $ load of the gain stage, copy of the vbn diode
xcp gpz ay cap_cmim w=10u l=10u                          $ 0.15 pf miller capacitor of the regulation loop
xrz gp gpz VSS rppd w=0.5u l=60u                         $ nulling resistor, about 30 kohm: without it the miller cap's right-half-plane
*                                                          zero left -53 deg of margin and the loop rang at 50 mhz, so the copy's current
*                                                          swung 6 to 14 uA in every cycle; 55 to 74 deg at the four corners with it

* amplifier of the nmos cascode, pmos pair, inputs near VSS
* xn4d runs saturated, so no needs no vds copy under its loads; the pair's offset moves its current little
xbt bt ib VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2         $ tail, half unit from ib; a copy of the vbp diode needed 1.3 v of vsd at ss_hot
xbn1 bn d4 bt VDDA sg13_hv_pmos w=8u l=2u ng=2          $ diode side, large area for offset
xbn2 gn no bt VDDA sg13_hv_pmos w=8u l=2u ng=2           $ output side, matches xbn1
xbl1 bn bn VSS VSS sg13_hv_nmos w=1u l=2u ng=1           $ mirror load, long for gain
xbl2 gn bn VSS VSS sg13_hv_nmos w=1u l=2u ng=1           $ matches xbl1
xcn gn VSS cap_cmim w=10u l=10u                          $ 0.15 pf dominant pole of the regulation loop

* estimated wire loads
cw1 d2 VSS 3f
cw2 d4 VSS 3f
cw3 gp2 VSS 2f
cw4 gn4 VSS 2f
cw5 po VSS 2f
cw6 no VSS 2f
cw7 gp VSS 2f
cw8 gn VSS 2f
cw9 ap VSS 1f
cw10 ay VSS 1f
cw11 at VSS 1f
cw12 bt VSS 1f
cw13 bn VSS 1f
cw14 gpz VSS 1f
cw15 nb VSS 2f
cw16 vbp VSS 2f
cw17 vbn VSS 2f
cw18 nb2 VSS 2f
cw19 vbp2 VSS 2f
cw20 vbn2 VSS 2f
.ends ccr
