.subckt biquad VIN VCM LP BP HP NOTCH ib1 ib2 ib3 seg VDDA VSS
* conveyors
xcc1 VIN n1 ib1 seg NOTCH HP VDDA VSS cc1
xcc2 n2 x2 ib2 seg gb2 n1 LP HP VDDA VSS cc2
xcc3 n1 x3 ib3 seg gb3 n2 BP VDDA VSS cc3

* x grounds
xg2 VCM x2 x2 gb2 VDDA VSS gbuf
xg3 VCM x3 x3 gb3 VDDA VSS gbuf

* integrating capacitors
* c2/c1 = 2, and the resistor in series with c2 puts a zero near 25 mhz that cancels
* the loop's excess phase (about 10 degrees at 5 mhz) instead of a larger c2/c1
* c1 and c2 were set with the well junctions on n1 and n2 in the netlist, so f0 lands at 5 mhz after calibration
xc1 n1 VSS cap_cmim w=51.3u l=51.3u                      $ 3.96 pf
xr2 n2 n2r VSS rppd w=2u l=5.9u b=0                      $ about 0.8 kohm, the lead that keeps q at 0.707
xc2a n2r VSS cap_cmim w=51.3u l=51.3u                    $ c2 in two, 7.92 pf, each plate under 5625 um2
xc2b n2r VSS cap_cmim w=51.3u l=51.3u                    $ second half of c2
.ends biquad
