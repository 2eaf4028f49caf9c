.subckt lshift in out outb VDDA VDDD VSS

* latch
xpa na nb VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1     $ weak pull-up, loses to 1.08 V on the pull-downs at ss cold
xpb nb na VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1     $ same as xpa
xna nb in VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2      $ wide, only 0.2 to 0.3 V overdrive at ss cold
xnb na VDDD in VSS sg13_hv_nmos w=4u l=0.45u ng=2     $ common gate, matches xna without a 1.2 V inverter

* output drivers
xpo out nb VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2   $ drives 50 fF in about 1 ns
xno out nb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ half of xpo, hv pmos is weaker
xpob outb na VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2 $ same as xpo
xnob outb na VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ same as xno

* estimated wire loads
cw1 na VSS 2f
cw2 nb VSS 2f
.ends lshift
