.subckt biquad_core_wells VIN n1 n2 x2 x3 iso VSS
xw0 VIN iso VSS isolbox l=9.16u w=6.9u
xw1 n1 iso VSS isolbox l=21.42u w=6.9u
xw2 x3 iso VSS isolbox l=9.16u w=6.9u
xw3 n2 iso VSS isolbox l=9.16u w=6.9u
xw4 x2 iso VSS isolbox l=9.16u w=6.9u
xw5 VIN VSS ddnwpsub l=10.02u w=7.5u
xw6 n1 VSS ddnwpsub l=23.44u w=7.5u
xw7 x3 VSS ddnwpsub l=10.02u w=7.5u
xw8 n2 VSS ddnwpsub l=10.02u w=7.5u
xw9 x2 VSS ddnwpsub l=10.02u w=7.5u
.ends biquad_core_wells
