.subckt biquad VIN VCM LP BP HP NOTCH ib1 ib2 ib3 seg VDDA VSS
* drawn core, its isolation rings tied to vdda
xcore VIN n1 n2 x2 x3 gb2 gb3 LP BP HP NOTCH ib1 ib2 ib3 seg VDDA VDDA VSS biquad_core

* x grounds
xg2 VCM x2 x2 gb2 VDDA VSS gbuf
xg3 VCM x3 x3 gb3 VDDA VSS gbuf

* junctions of the leaf's wells at their drawn areas, written by the layout script
xwells VIN n1 n2 x2 x3 VDDA VSS biquad_core_wells
.ends biquad
