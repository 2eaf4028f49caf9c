.subckt biquad_core_wells VIN n1 n2 x2 x3 iso VSS
xw0 VIN iso VSS isolbox l=8.76u w=6.9u
xw1 n1 iso VSS isolbox l=20.62u w=6.9u
xw2 x3 iso VSS isolbox l=8.76u w=6.9u
xw3 n2 iso VSS isolbox l=8.76u w=6.9u
xw4 x2 iso VSS isolbox l=8.76u w=6.9u
xw5 VIN VSS ddnwpsub l=9.26u w=7.14u
xw6 n1 VSS ddnwpsub l=22.28u w=7.14u
xw7 x3 VSS ddnwpsub l=9.26u w=7.14u
xw8 n2 VSS ddnwpsub l=9.26u w=7.14u
xw9 x2 VSS ddnwpsub l=9.26u w=7.14u
.ends biquad_core_wells
