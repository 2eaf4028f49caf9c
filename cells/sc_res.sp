.subckt sc_res S X CLK ph_en hold strobe VDDA VDDD VSS
* csw between S and the replica's own x, cavg on S
* ph_en low stops the phases and ties S to x, so the replica current has a path in reset and after DONE

* level shift
xlsc CLK clka clkab VDDA VDDD VSS lshift
xlse ph_en ena enab VDDA VDDD VSS lshift

* gated clock, c = clk and ph_en
xgp1 cb clka VDDA VDDA sg13_hv_pmos w=2u l=0.5u
xgp2 cb ena VDDA VDDA sg13_hv_pmos w=2u l=0.5u
xgn1 cb clka gm VSS sg13_hv_nmos w=2u l=0.5u
xgn2 gm ena VSS VSS sg13_hv_nmos w=2u l=0.5u
xgip c cb VDDA VDDA sg13_hv_pmos w=2u l=0.5u
xgin c cb VSS VSS sg13_hv_nmos w=1u l=0.5u

* non-overlap, phase 1 while c is high
* p1 = nor(cb, p2d), p2 = nor(c, p1d)
xa1 a1m cb VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xa2 p1 p2d a1m VDDA sg13_hv_pmos w=4u l=0.5u
xa3 p1 cb VSS VSS sg13_hv_nmos w=1u l=0.5u
xa4 p1 p2d VSS VSS sg13_hv_nmos w=1u l=0.5u
xb1 b1m c VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xb2 p2 p1d b1m VDDA sg13_hv_pmos w=4u l=0.5u
xb3 p2 c VSS VSS sg13_hv_nmos w=1u l=0.5u
xb4 p2 p1d VSS VSS sg13_hv_nmos w=1u l=0.5u

* delay pairs, about 3 ns of gap each side
xd1p p1x p1 VDDA VDDA sg13_hv_pmos w=1u l=2u $ long channel sets the gap
xd1n p1x p1 VSS VSS sg13_hv_nmos w=0.5u l=2u
xd2p p1d p1x VDDA VDDA sg13_hv_pmos w=1u l=2u
xd2n p1d p1x VSS VSS sg13_hv_nmos w=0.5u l=2u
xd3p p2x p2 VDDA VDDA sg13_hv_pmos w=1u l=2u
xd3n p2x p2 VSS VSS sg13_hv_nmos w=0.5u l=2u
xd4p p2d p2x VDDA VDDA sg13_hv_pmos w=1u l=2u
xd4n p2d p2x VSS VSS sg13_hv_nmos w=0.5u l=2u

* hold leads the S switch by one inverter, so the track-and-holds open before it injects
xh1p hold p1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xh1n hold p1 VSS VSS sg13_hv_nmos w=2u l=0.5u
xs1p s1 hold VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xs1n s1 hold VSS VSS sg13_hv_nmos w=2u l=0.5u
xs2p s1b s1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xs2n s1b s1 VSS VSS sg13_hv_nmos w=2u l=0.5u

* phase 2 drives and the strobe
xt1p t2b p2 VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xt1n t2b p2 VSS VSS sg13_hv_nmos w=2u l=0.5u
xt2p t2 t2b VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xt2n t2 t2b VSS VSS sg13_hv_nmos w=2u l=0.5u
xstp strobe t2b VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xstn strobe t2b VSS VSS sg13_hv_nmos w=2u l=0.5u

* switches, cmos pairs near 1 kohm so csw settles within a few ns
xsw1n S s1 top VSS sg13_hv_nmos w=4u l=0.5u
xsw1p S s1b top VDDA sg13_hv_pmos w=8u l=0.5u
xsw2n X t2 top VSS sg13_hv_nmos w=4u l=0.5u
xsw2p X t2b top VDDA sg13_hv_pmos w=8u l=0.5u
xswrn S enab X VSS sg13_hv_nmos w=4u l=0.5u $ S to x while ph_en is low
xswrp S ena X VDDA sg13_hv_pmos w=8u l=0.5u

* capacitors, cmim against x so substrate noise stays off S
xcsw top X cap_cmim w=56.5u l=56.5u $ 4.80 pf, see the note on charge injection
xcav S X cap_cmim w=36.5u l=36.5u $ 2 pf, ripple below 0.2 v in phase 2
.ends sc_res
