.subckt sc_res S X CLK ph_en hold strobe ena top VDDA VDDD VSS
* csw between S and the replica's own x, cavg between S and x
* The comparator samples top and not S. While phase 1 lasts, the current into csw drops a few mV
* across the S switch, and only top carries the charge that phase 2 hands to x.
* ph_en low stops the phases and ties S to x, so the replica current has a path in reset and after DONE

* level shift
xlsc CLK clka clkab VDDA VDDD VSS lshift                 $ clock to VDDA
xlse ph_en ena enab VDDA VDDD VSS lshift                 $ ph_en to VDDA

* gated clock, c = clk and ph_en
xgp1 cb clka VDDA VDDA sg13_hv_pmos w=2u l=0.5u          $ gating nand
xgp2 cb ena VDDA VDDA sg13_hv_pmos w=2u l=0.5u           $ gating nand
xgn1 cb clka gm VSS sg13_hv_nmos w=2u l=0.5u             $ gating nand
xgn2 gm ena VSS VSS sg13_hv_nmos w=2u l=0.5u             $ gating nand
xgip c cb VDDA VDDA sg13_hv_pmos w=2u l=0.5u             $ inverter
xgin c cb VSS VSS sg13_hv_nmos w=1u l=0.5u               $ inverter

* non-overlap, phase 1 while c is high
* p1 = nor(cb, p2d), p2 = nor(c, p1d)
xa1 a1m cb VDDA VDDA sg13_hv_pmos w=4u l=0.5u            $ nor of phase 1
xa2 p1 p2d a1m VDDA sg13_hv_pmos w=4u l=0.5u             $ nor of phase 1
xa3 p1 cb VSS VSS sg13_hv_nmos w=1u l=0.5u               $ nor of phase 1
xa4 p1 p2d VSS VSS sg13_hv_nmos w=1u l=0.5u              $ nor of phase 1
xb1 b1m c VDDA VDDA sg13_hv_pmos w=4u l=0.5u             $ nor of phase 2
xb2 p2 p1d b1m VDDA sg13_hv_pmos w=4u l=0.5u             $ nor of phase 2
xb3 p2 c VSS VSS sg13_hv_nmos w=1u l=0.5u                $ nor of phase 2
xb4 p2 p1d VSS VSS sg13_hv_nmos w=1u l=0.5u              $ nor of phase 2

* delay pairs, about 3 ns of gap each side
xd1p p1x p1 VDDA VDDA sg13_hv_pmos w=1u l=2u             $ long channel sets the gap
xd1n p1x p1 VSS VSS sg13_hv_nmos w=0.5u l=2u             $ long channel sets the gap
xd2p p1d p1x VDDA VDDA sg13_hv_pmos w=1u l=2u            $ long channel sets the gap
xd2n p1d p1x VSS VSS sg13_hv_nmos w=0.5u l=2u            $ long channel sets the gap
xd3p p2x p2 VDDA VDDA sg13_hv_pmos w=1u l=2u             $ long channel sets the gap
xd3n p2x p2 VSS VSS sg13_hv_nmos w=0.5u l=2u             $ long channel sets the gap
xd4p p2d p2x VDDA VDDA sg13_hv_pmos w=1u l=2u            $ long channel sets the gap
xd4n p2d p2x VSS VSS sg13_hv_nmos w=0.5u l=2u            $ long channel sets the gap

* hold leads the S switch by one inverter, so the track-and-holds open before it injects
xh1p hold p1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u          $ hold driver, 0.2 pf of track-and-hold gates
xh1n hold p1 VSS VSS sg13_hv_nmos w=2u l=0.5u            $ hold driver, 0.2 pf of track-and-hold gates
xs1p s1 hold VDDA VDDA sg13_hv_pmos w=4u l=0.5u          $ switch drive
xs1n s1 hold VSS VSS sg13_hv_nmos w=2u l=0.5u            $ switch drive
xs2p s1b s1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ switch drive
xs2n s1b s1 VSS VSS sg13_hv_nmos w=2u l=0.5u             $ switch drive

* phase 2 drives and the strobe
xt1p t2b p2 VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ phase 2 drive
xt1n t2b p2 VSS VSS sg13_hv_nmos w=2u l=0.5u             $ phase 2 drive
xt2p t2 t2b VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ phase 2 drive
xt2n t2 t2b VSS VSS sg13_hv_nmos w=2u l=0.5u             $ phase 2 drive
* The strobe follows phase 2 through the non-overlap delay, about 3 ns later, so the preamp has
* settled on the held values before the latch decides. While ph_en is low the latch rests in reset,
* and ena holds the comparator's output latch, so the operating point has one solution.
xsdp1 sdb p2d VDDA VDDA sg13_hv_pmos w=1u l=0.5u         $ nand of the delayed phase 2 and ena, light load on the delay
xsdp2 sdb ena VDDA VDDA sg13_hv_pmos w=1u l=0.5u         $ nand
xsdn1 sdb p2d sdm VSS sg13_hv_nmos w=1u l=0.5u           $ nand
xsdn2 sdm ena VSS VSS sg13_hv_nmos w=1u l=0.5u           $ nand
xstp strobe sdb VDDA VDDA sg13_hv_pmos w=4u l=0.5u       $ strobe driver
xstn strobe sdb VSS VSS sg13_hv_nmos w=2u l=0.5u         $ strobe driver

* switches, cmos pairs near 1 kohm so csw settles within a few ns
xsw1n S s1 top VSS sg13_hv_nmos w=6u l=0.5u              $ about 1 kohm with its pmos
xsw1p S s1b top VDDA sg13_hv_pmos w=6u l=0.5u            $ equal to the nmos, so their charges cancel
xsw2n X t2 top VSS sg13_hv_nmos w=6u l=0.5u              $ about 1 kohm with its pmos
xsw2p X t2b top VDDA sg13_hv_pmos w=6u l=0.5u            $ equal to the nmos
xswrn S enab X VSS sg13_hv_nmos w=1u l=0.5u             $ S to x while ph_en is low
xswrp S ena X VDDA sg13_hv_pmos w=1u l=0.5u             $ S to x while ph_en is low

* capacitors, cmim against x so substrate noise stays off S
xcsw top X cap_cmim w=68.82u l=68.82u                    $ 7.115 pf; with about 25 ff of switch junctions on top, the 7.14 pf that
*                                                          rx = R_sc/4 needs for n1 = c1 + 418 ff and n2 = c2 + 433 ff (core bench, extracted, tt, seg 1)
xcav S X cap_cmim w=36.5u l=36.5u                        $ 2 pf, ripple below 0.2 v in phase 2

* estimated wire loads
cw1 cb VSS 2f
cw2 c VSS 2f
cw3 gm VSS 1f
cw4 a1m VSS 1f
cw5 b1m VSS 1f
cw6 p1 VSS 3f
cw7 p2 VSS 3f
cw8 p1x VSS 2f
cw9 p1d VSS 2f
cw10 p2x VSS 2f
cw11 p2d VSS 2f
cw12 hold VSS 10f
cw13 s1 VSS 4f
cw14 s1b VSS 4f
cw15 t2 VSS 4f
cw16 t2b VSS 4f
cw17 strobe VSS 10f
cw19 sdb VSS 2f
cw20 sdm VSS 1f
cw18 top VSS 3f
.ends sc_res
