.subckt sc_res S X CLK ph_en hold strobe top ref VCMD VDDA VDDD VSS
* csw between top and the replica's own x, cavg between S and x
* The comparator samples top once the S switch has opened, so it sees the charge that phase 2 hands to x.
* ref is VCMD seen through a copy of csw on x: its fast part follows x as top does, so the balance uses
* the cycle mean of VCMD - x and not its value at the hold edge.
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

* delay pairs; the gap after phase 1 must hold the S switch opening, then the hold edge
xd1p p1x p1 VDDA VDDA sg13_hv_pmos w=1u l=2u             $ long channel sets the gap
xd1n p1x p1 VSS VSS sg13_hv_nmos w=0.5u l=2u             $ long channel sets the gap
xd2p p1y p1x VDDA VDDA sg13_hv_pmos w=1u l=2u            $ long channel sets the gap
xd2n p1y p1x VSS VSS sg13_hv_nmos w=0.5u l=2u            $ long channel sets the gap
xd5p p1z p1y VDDA VDDA sg13_hv_pmos w=1u l=2u            $ long channel sets the gap
xd5n p1z p1y VSS VSS sg13_hv_nmos w=0.5u l=2u            $ long channel sets the gap
xd6p p1d p1z VDDA VDDA sg13_hv_pmos w=1u l=2u            $ long channel sets the gap
xd6n p1d p1z VSS VSS sg13_hv_nmos w=0.5u l=2u            $ long channel sets the gap
xd3p p2x p2 VDDA VDDA sg13_hv_pmos w=1u l=2u             $ long channel sets the gap
xd3n p2x p2 VSS VSS sg13_hv_nmos w=0.5u l=2u             $ long channel sets the gap
xd4p p2d p2x VDDA VDDA sg13_hv_pmos w=1u l=2u            $ long channel sets the gap
xd4n p2d p2x VSS VSS sg13_hv_nmos w=0.5u l=2u            $ long channel sets the gap

* phase 1 drives
xs1p s1b p1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ switch drive
xs1n s1b p1 VSS VSS sg13_hv_nmos w=2u l=0.5u             $ switch drive
xs2p s1 s1b VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ switch drive
xs2n s1 s1b VSS VSS sg13_hv_nmos w=2u l=0.5u             $ switch drive

* track window, nor(s1, p1z): from the S switch opening until p1z rises, well before phase 2;
* both track-and-holds also follow while ph_en is low, so they start the search at top and ref
xk1 k1m s1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u            $ nor of the track window
xk2 track p1z k1m VDDA sg13_hv_pmos w=4u l=0.5u          $ nor of the track window
xk3 track s1 VSS VSS sg13_hv_nmos w=1u l=0.5u            $ nor of the track window
xk4 track p1z VSS VSS sg13_hv_nmos w=1u l=0.5u           $ nor of the track window
xh1 h1m track VDDA VDDA sg13_hv_pmos w=8u l=0.5u         $ hold = nor(track, enab), drives both track-and-holds
xh2 hold enab h1m VDDA sg13_hv_pmos w=8u l=0.5u          $ hold = nor(track, enab)
xh3 hold track VSS VSS sg13_hv_nmos w=2u l=0.5u          $ hold = nor(track, enab)
xh4 hold enab VSS VSS sg13_hv_nmos w=2u l=0.5u           $ hold = nor(track, enab)

* phase 2 drives and the strobe
xt1p t2b p2 VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ phase 2 drive
xt1n t2b p2 VSS VSS sg13_hv_nmos w=2u l=0.5u             $ phase 2 drive
xt2p t2 t2b VDDA VDDA sg13_hv_pmos w=4u l=0.5u           $ phase 2 drive
xt2n t2 t2b VSS VSS sg13_hv_nmos w=2u l=0.5u             $ phase 2 drive
xstp strobe t2b VDDA VDDA sg13_hv_pmos w=4u l=0.5u       $ strobe driver
xstn strobe t2b VSS VSS sg13_hv_nmos w=2u l=0.5u         $ strobe driver

* switches; equal nmos and pmos widths balance their channel charge near VDDA/2
xsw1n S s1 top VSS sg13_hv_nmos w=2u l=0.45u             $ lag behind S is sampled with top, so small
xsw1p S s1b top VDDA sg13_hv_pmos w=2u l=0.45u           $ equal to the nmos
xsw2n X t2 top VSS sg13_hv_nmos w=8u l=0.45u             $ empties csw to 1e-4 within phase 2
xsw2p X t2b top VDDA sg13_hv_pmos w=8u l=0.45u           $ equal to the nmos
xswrn S enab X VSS sg13_hv_nmos w=1u l=0.45u             $ S to x while ph_en is low
xswrp S ena X VDDA sg13_hv_pmos w=1u l=0.45u             $ S to x while ph_en is low

* dummies on top take back the x switch's charge; each turns on only after its main device is off
xt3p t2d t2 VDDA VDDA sg13_hv_pmos w=2u l=0.5u           $ t2 delayed and inverted
xt3n t2d t2 VSS VSS sg13_hv_nmos w=1u l=0.5u             $ t2 delayed and inverted
xdn top t2d top VSS sg13_hv_nmos w=4u l=0.45u            $ half of xsw2n
xdp top t2 top VDDA sg13_hv_pmos w=4u l=0.45u            $ half of xsw2p

* capacitors, cmim against x so substrate noise stays off S
xcsw top X cap_cmim w=54.13u l=54.13u                    $ 4.404 pf and 36 fF on top (switches, dummies, track-and-hold) make the 4.44 pf of rx = R_sc/4
xcav S X cap_cmim w=36.5u l=36.5u                        $ 2 pf, ripple below 0.2 v in phase 2

* reference for the comparator
xcrf ref X cap_cmim w=54.35u l=54.35u                    $ equal to all of top's capacitance, so both comparator inputs see one impedance
xrrf ref VCMD VSS rppd w=0.5u l=19u b=0                  $ about 10 kohm, 44 ns with xcrf, longer than any kick of x
.ends sc_res
