Output mirrors leave saturation at the signal peak
==================================================

The headroom bench at tt (calibrated, seg 0, code 93) finds cc1's mirror devices out of saturation at VIN = VCM +- 0.2 V: xp2d by 172 mV at the positive peak and xp4a by 193 mV at the negative one. The thd bench at tt gives 1.26 % against the limit of 1 %, and the same devices are the likely cause.

Each mirror device runs at vds = vsg(vbp diode) - vsg(cascode). The vbp and vbn diodes have an overdrive of about 0.4 V, and at the peak the class-AB current of M2 or M4 rises to two or three times its quiescent value, which raises both the cascode's and the mirror device's overdrive until the mirror device has no drain voltage left. The proposed fix is an overdrive of about 0.55 V on the cascode bias diodes. It cannot go much higher, because the diode side's own cascode then loses its drain voltage. This is the first recorded attempt on the headroom and thd rows.

The figures are from the headroom and thd benches of the whole schematic run of the commit named in the README.
