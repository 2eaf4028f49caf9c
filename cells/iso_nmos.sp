.subckt iso_nmos d g s ISO VSS
xm d g s s sg13_hv_nmos w=2.5u l=1u ng=2
xw s ISO VSS isolbox l=8u w=7u
.ends iso_nmos
