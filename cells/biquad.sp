.subckt biquad VIN VCM LP BP HP NOTCH ib1 ib2 ib3 seg VDDA VSS
* drawn core, its isolation rings tied to vdda
xcore VIN n1 n2 x2 x3 gb2 gb3 LP BP HP NOTCH ib1 ib2 ib3 seg VDDA VDDA VSS biquad_core

* x grounds
xg2 VCM x2 x2 gb2 VDDA VSS gbuf
xg3 VCM x3 x3 gb3 VDDA VSS gbuf

* junctions of the source-tied wells, one well per node, estimated drawn sizes
* n1 holds cc1's m2 and m4 slices and cc3's m1 and m3 slices
xwpvin VIN VDDA VSS isolbox w=7u l=6.5u $ cc1 m1a, m1b
xwnvin VIN VSS ddnwpsub w=11u l=8u $ cc1 m3a, m3b
xwpn1 n1 VDDA VSS isolbox w=12u l=6.5u $ cc1 m2a, m2b and cc3 m1a, m1b
xwnn1 n1 VSS ddnwpsub w=20u l=8u $ cc1 m4a, m4b and cc3 m3a, m3b
xwpn2 n2 VDDA VSS isolbox w=7u l=6.5u $ cc2 m1a, m1b
xwnn2 n2 VSS ddnwpsub w=11u l=8u $ cc2 m3a, m3b
xwpx2 x2 VDDA VSS isolbox w=7u l=6.5u $ cc2 m2a, m2b
xwnx2 x2 VSS ddnwpsub w=11u l=8u $ cc2 m4a, m4b
xwpx3 x3 VDDA VSS isolbox w=7u l=6.5u $ cc3 m2a, m2b
xwnx3 x3 VSS ddnwpsub w=11u l=8u $ cc3 m4a, m4b

* estimated wiring of the core, dropped once the extracted leaf is simulated
cwn1 n1 VSS 20f
cwn2 n2 VSS 15f
.ends biquad
