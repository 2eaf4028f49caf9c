.subckt bias_dac IREF code6 code5 code4 code3 code2 code1 code0 half seg ib1 ib2 ib3 ibr sega VDDA VDDD VSS

* level shifters
xls6 code6 on6 off6 VDDA VDDD VSS lshift
xls5 code5 on5 off5 VDDA VDDD VSS lshift
xls4 code4 on4 off4 VDDA VDDD VSS lshift
xls3 code3 on3 off3 VDDA VDDD VSS lshift
xls2 code2 on2 off2 VDDA VDDD VSS lshift
xls1 code1 on1 off1 VDDA VDDD VSS lshift
xls0 code0 on0 off0 VDDA VDDD VSS lshift
xlsh half onh offh VDDA VDDD VSS lshift
xlss seg sega segb VDDA VDDD VSS lshift

* reference, 100 units of 100 nA
xref IREF IREF VSS VSS sg13_hv_nmos w=50u l=16u ng=100 $ 0.5u x 16u fingers; 100 keeps ff_cold and ss_hot inside their ranges with the conveyors' 1.75 bias ratio

* fixed 84 units, always on the sum, for a span of 2.51 with code 0 to 127
xu84 t84 IREF VSS VSS sg13_hv_nmos w=42u l=16u ng=84     $ unit fingers
xs84 sum VDDA t84 VSS sg13_hv_nmos w=1u l=0.45u           $ dummy switch, same drop as the steered bits

* binary units, steered to the sum or dumped to VDDA
xu6 t6 IREF VSS VSS sg13_hv_nmos w=32u l=16u ng=64       $ unit fingers
xs6 sum on6 t6 VSS sg13_hv_nmos w=1u l=0.45u              $ small, carries 6.4 uA at most
xd6 VDDA off6 t6 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6
xu5 t5 IREF VSS VSS sg13_hv_nmos w=16u l=16u ng=32       $ unit fingers
xs5 sum on5 t5 VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xd5 VDDA off5 t5 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6
xu4 t4 IREF VSS VSS sg13_hv_nmos w=8u l=16u ng=16        $ unit fingers
xs4 sum on4 t4 VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xd4 VDDA off4 t4 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6
xu3 t3 IREF VSS VSS sg13_hv_nmos w=4u l=16u ng=8         $ unit fingers
xs3 sum on3 t3 VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xd3 VDDA off3 t3 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6
xu2 t2 IREF VSS VSS sg13_hv_nmos w=2u l=16u ng=4         $ unit fingers
xs2 sum on2 t2 VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xd2 VDDA off2 t2 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6
xu1 t1 IREF VSS VSS sg13_hv_nmos w=1u l=16u ng=2         $ unit fingers
xs1 sum on1 t1 VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xd1 VDDA off1 t1 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6
xu0 t0 IREF VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1       $ one unit
xs0 sum on0 t0 VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xd0 VDDA off0 t0 VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6

* half unit, two units in series
xuh1 th IREF mh VSS sg13_hv_nmos w=0.5u l=16u ng=1        $ unit finger
xuh2 mh IREF VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1       $ unit finger
xsh sum onh th VSS sg13_hv_nmos w=1u l=0.45u              $ same as xs6
xdh VDDA offh th VSS sg13_hv_nmos w=1u l=0.45u            $ same as xs6

* fold
xpd sum sum VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2         $ short for a fast sum node, 1.3 V at 21 uA
xpm nin sum VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2         $ same as xpd
xpc vc sum VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1          $ quarter leg for the cascode bias

* cascode bias
xvc vc vc VSS VSS sg13_hv_nmos w=1u l=12u ng=1            $ long, holds the bottom drains just above vdsat

* output mirror, high-swing cascode
xnc nin vc nb VSS sg13_hv_nmos w=16u l=1u ng=4            $ wide, low overdrive for compliance
xnd nb nin VSS VSS sg13_hv_nmos w=4u l=8u ng=1            $ large area and overdrive for copy matching
xo1 c1 nin VSS VSS sg13_hv_nmos w=4u l=8u ng=1            $ same as xnd
xoc1 ib1 vc c1 VSS sg13_hv_nmos w=16u l=1u ng=4           $ same as xnc
xo2 c2 nin VSS VSS sg13_hv_nmos w=4u l=8u ng=1            $ same as xnd
xoc2 ib2 vc c2 VSS sg13_hv_nmos w=16u l=1u ng=4           $ same as xnc
xo3 c3 nin VSS VSS sg13_hv_nmos w=4u l=8u ng=1            $ same as xnd
xoc3 ib3 vc c3 VSS sg13_hv_nmos w=16u l=1u ng=4           $ same as xnc
xo4 c4 nin VSS VSS sg13_hv_nmos w=4u l=8u ng=1            $ same as xnd
xoc4 ibr vc c4 VSS sg13_hv_nmos w=16u l=1u ng=4           $ same as xnc
xo5 c5 nin VSS VSS sg13_hv_nmos w=4u l=8u ng=1            $ second replica copy, one a replica cell
xoc5 ibr vc c5 VSS sg13_hv_nmos w=16u l=1u ng=4           $ same as xnc
* estimated wire loads
cw1 sum VSS 10f
cw2 nin VSS 5f
cw3 vc VSS 5f
cw4 nb VSS 2f

.ends bias_dac
