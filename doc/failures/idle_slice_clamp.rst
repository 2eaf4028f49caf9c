Idle slice clamped to the rails
===============================

The first cc_core clamped the idle slice's gate nodes to VSS (g1b) and VDDA (g3b) while seg was low. M1b and M3b are diode connected, so the clamp pulled their drains to the rails while their source-tied wells sat at Y. The drain junctions of both devices were forward biased, and 39 uA flowed out of Y at ff_cold (3 uA at tt), which would have shifted VCMD by about 1 V through the divider.

The clamps now tie both gate nodes to Y. With gate, drain and source at one potential the idle devices carry nothing, and M2b and M4b see at most the 0.2 V of X - Y, below their threshold. The Y current fell to 0.03 to 0.3 uA at the four corners in the conveyor bench of that time.

The figures in this note come from development runs of the schematic, made with signoff sim while the block was designed. Their decks were not kept.
