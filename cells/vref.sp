.subckt vref VCM VCMD VDDA VSS

* divider, 22 equal segments
xr1 VDDA n1 VSS rppd w=2u l=39u b=0     $ 5.1 kohm, 22 of them draw 97 uW at 3.3 V
xr2 n1 n2 VSS rppd w=2u l=39u b=0       $ same as xr1
xr3 n2 n3 VSS rppd w=2u l=39u b=0       $ same as xr1
xr4 n3 n4 VSS rppd w=2u l=39u b=0       $ same as xr1
xr5 n4 n5 VSS rppd w=2u l=39u b=0       $ same as xr1
xr6 n5 n6 VSS rppd w=2u l=39u b=0       $ same as xr1
xr7 n6 n7 VSS rppd w=2u l=39u b=0       $ same as xr1
xr8 n7 n8 VSS rppd w=2u l=39u b=0       $ same as xr1
xr9 n8 n9 VSS rppd w=2u l=39u b=0       $ same as xr1
xr10 n9 VCMD VSS rppd w=2u l=39u b=0    $ same as xr1
xr11 VCMD VCM VSS rppd w=2u l=39u b=0   $ one segment, VDDA/22 between VCMD and VCM
xr12 VCM m1 VSS rppd w=2u l=39u b=0     $ same as xr1
xr13 m1 m2 VSS rppd w=2u l=39u b=0      $ same as xr1
xr14 m2 m3 VSS rppd w=2u l=39u b=0      $ same as xr1
xr15 m3 m4 VSS rppd w=2u l=39u b=0      $ same as xr1
xr16 m4 m5 VSS rppd w=2u l=39u b=0      $ same as xr1
xr17 m5 m6 VSS rppd w=2u l=39u b=0      $ same as xr1
xr18 m6 m7 VSS rppd w=2u l=39u b=0      $ same as xr1
xr19 m7 m8 VSS rppd w=2u l=39u b=0      $ same as xr1
xr20 m8 m9 VSS rppd w=2u l=39u b=0      $ same as xr1
xr21 m9 m10 VSS rppd w=2u l=39u b=0     $ same as xr1
xr22 m10 VSS VSS rppd w=2u l=39u b=0    $ same as xr1

* tap filters
xcm1 VCM VSS cap_cmim w=70u l=70u       $ 7.4 pF under the MIM.g area limit, three give 12 uVrms
xcm2 VCM VSS cap_cmim w=70u l=70u       $ same as xcm1
xcm3 VCM VSS cap_cmim w=70u l=70u       $ same as xcm1
xcd1 VCMD VSS cap_cmim w=70u l=70u      $ same as xcm1
xcd2 VCMD VSS cap_cmim w=70u l=70u      $ same as xcm1
xcd3 VCMD VSS cap_cmim w=70u l=70u      $ same as xcm1

.ends vref
