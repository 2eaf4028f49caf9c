.subckt biquad_core VIN n1 n2 x2 x3 gb2 gb3 LP BP HP NOTCH ib1 ib2 ib3 seg iso VDDA VSS
* drawn leaf; its wells' junctions and the isolation rings' tie (iso) are one level up

* conveyors
xcc1 VIN n1 ib1 seg NOTCH HP VDDA VSS cc1
xcc2 n2 x2 ib2 seg gb2 n1 LP HP VDDA VSS cc2
xcc3 n1 x3 ib3 seg gb3 n2 BP VDDA VSS cc3

* integrating capacitors from one unit, 1.11 pF
* c2/c1 = 2.4 offsets the q lift of the loop's excess phase (about 3 deg a conveyor at 5 mhz)
xc1a n1 VSS cap_cmim w=27.2u l=27.2u
xc1b n1 VSS cap_cmim w=27.2u l=27.2u
xc1c n1 VSS cap_cmim w=27.2u l=27.2u
xc1d n1 VSS cap_cmim w=27.2u l=27.2u
xc1e n1 VSS cap_cmim w=27.2u l=27.2u
xc2a n2 VSS cap_cmim w=27.2u l=27.2u
xc2b n2 VSS cap_cmim w=27.2u l=27.2u
xc2c n2 VSS cap_cmim w=27.2u l=27.2u
xc2d n2 VSS cap_cmim w=27.2u l=27.2u
xc2e n2 VSS cap_cmim w=27.2u l=27.2u
xc2f n2 VSS cap_cmim w=27.2u l=27.2u
xc2g n2 VSS cap_cmim w=27.2u l=27.2u
xc2h n2 VSS cap_cmim w=27.2u l=27.2u
xc2i n2 VSS cap_cmim w=27.2u l=27.2u
xc2j n2 VSS cap_cmim w=27.2u l=27.2u
xc2k n2 VSS cap_cmim w=27.2u l=27.2u
xc2l n2 VSS cap_cmim w=27.2u l=27.2u
.ends biquad_core
