.subckt biquad VIN VCM LP BP HP NOTCH ib1 ib2 ib3 seg VDDA VSS
* conveyors
xcc1 VIN n1 ib1 seg NOTCH HP VDDA VSS cc1
xcc2 n2 x2 ib2 seg gb2 n1 LP HP VDDA VSS cc2
xcc3 n1 x3 ib3 seg gb3 n2 BP VDDA VSS cc3

* x grounds
xg2 VCM x2 x2 gb2 VDDA VSS gbuf
xg3 VCM x3 x3 gb3 VDDA VSS gbuf

* integrating capacitors
xc1 n1 VSS cap_cmim w=51.3u l=51.3u
xr2 n2 n2r VSS rppd w=2u l=5.9u b=0
xc2a n2r VSS cap_cmim w=51.3u l=51.3u
xc2b n2r VSS cap_cmim w=51.3u l=51.3u
.ends biquad
