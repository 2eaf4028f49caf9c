.subckt ganta VIN VCM LP BP HP NOTCH IREF CLK ph_en code6 code5 code4 code3 code2 code1 code0 half seg cmp VDDA VDDD VSS
* analog top; sar_cal closes the loop from cmp to code, seg, half and ph_en

* references and bias
xref VCM VCMD VDDA VSS vref
xdac IREF code6 code5 code4 code3 code2 code1 code0 half seg ib1 ib2 ib3 ibr sega VDDA VDDD VSS bias_dac

* filter core
xbq VIN VCM LP BP HP NOTCH ib1 ib2 ib3 sega VDDA VSS biquad

* replica with its own ground buffer
xccr VCMD xr ibr sega gbr S VDDA VSS ccr
xgr VCM xr xr gbr VDDA VSS gbuf

* switched-capacitor resistor and comparator
xsc S xr CLK ph_en hold strobe ena top VDDA VDDD VSS sc_res
xcmp top VCMD hold strobe ena cmp VDDA VDDD VSS comparator
.ends ganta
