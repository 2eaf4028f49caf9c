.subckt comparator inp inn hold strobe en out VDDA VDDD VSS

* track and hold
* Complementary switches of equal width, whose channel charges mostly cancel. They are small because
* every fC put into top reaches the replica's x. Dummy switches were tried and left out: turning on
* and off out of step with the switch, they pumped charge from the held node into its source.
xhbp hold_b hold VDDA VDDA sg13_hv_pmos w=2u l=0.5u      $ nmos gates of the switches
xhbn hold_b hold VSS VSS sg13_hv_nmos w=1u l=0.5u        $ nmos gates of the switches
xswpn held_p hold_b inp VSS sg13_hv_nmos w=3u l=0.45u    $ small, for little charge at the hold edge
xswpp held_p hold inp VDDA sg13_hv_pmos w=3u l=0.45u     $ equal to the nmos
xswnn held_n hold_b inn VSS sg13_hv_nmos w=3u l=0.45u    $ matches xswpn
xswnp held_n hold inn VDDA sg13_hv_pmos w=3u l=0.45u     $ matches xswpp
xchp held_p VSS cap_cmim w=12u l=12u                     $ 0.22 pF beside the preamp gate, kT/C noise under 0.1 mV
xchn held_n VSS cap_cmim w=12u l=12u                     $ matches xchp

* bias
xbd bias_p bias_p VDDA VDDA sg13_hv_pmos w=4u l=2u $ mirror unit, long for matching
xbr1 bias_p vcas VSS rppd w=0.5u l=52u b=4 $ 6 uA with xbr2 at 3.3 V
xbr2 vcas VSS VSS rppd w=0.5u l=49u b=9 $ tap holds vcas about 0.35 V below the inputs
xcvc vcas VSS cap_cmim w=18u l=18u $ 0.5 pF holds the cascode gates still while the latch fires

* preamp
xpt pre_tail bias_p VDDA VDDA sg13_hv_pmos w=24u l=2u ng=6 $ six units, 36 uA
xpip pre_dp held_p pre_tail pre_tail sg13_hv_pmos w=128u l=1.6u ng=8 $ 205 um2 for 0.44 mV sigma, near weak inversion
xpin pre_dn held_n pre_tail pre_tail sg13_hv_pmos w=128u l=1.6u ng=8 $ matches xpip
xpcp pre_p vcas pre_dp pre_tail sg13_hv_pmos w=8u l=0.5u $ cascode hides the input drains from the output
xpcn pre_n vcas pre_dn pre_tail sg13_hv_pmos w=8u l=0.5u $ matches xpcp
xplp pre_p VSS VSS rppd w=1u l=28u b=9 $ 75 kohm, gain of 15 at 1.3 V, wide for matching
xpln pre_n VSS VSS rppd w=1u l=28u b=9 $ matches xplp

* strobe inverters
xs1p strobe_b strobe VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ light load
xs1n strobe_b strobe VSS VSS sg13_hv_nmos w=1u l=0.5u $ light load
xs2p strobe_d strobe_b VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ starts the latch one gate after its input stage
xs2n strobe_d strobe_b VSS VSS sg13_hv_nmos w=1u l=0.5u $ starts the latch one gate after its input stage

* latch input stage
* The tail conducts all the time and only the reset switches follow the strobe, because a tail
* switched with the strobe kicked the held nodes by up to 30 mV through the preamp.
xqt int_tail VSS VDDA VDDA sg13_hv_pmos w=2u l=2u         $ long, limits the integrating current
xqip int_p pre_p int_tail int_tail sg13_hv_pmos w=4u l=1u $ a quarter of the gate load of 8/2 um at its w/l, so the preamp settles in a few ns; 3.2 mv sigma over a gain of 15
xqin int_n pre_n int_tail int_tail sg13_hv_pmos w=4u l=1u $ matches xqip
xqrp int_p strobe_b VSS VSS sg13_hv_nmos w=1u l=0.5u $ reset only
xqrn int_n strobe_b VSS VSS sg13_hv_nmos w=1u l=0.5u $ reset only

* latch
xlt latch_tail strobe_d VSS VSS sg13_hv_nmos w=1u l=2u $ weak, so the latch waits for int_p and int_n to part
xlnp latch_p latch_n latch_tail VSS sg13_hv_nmos w=2u l=2u $ area for matching, weak against the pull-ups
xlnn latch_n latch_p latch_tail VSS sg13_hv_nmos w=2u l=2u $ matches xlnp
xlpp latch_p latch_n VDDA VDDA sg13_hv_pmos w=2u l=2u $ area for matching
xlpn latch_n latch_p VDDA VDDA sg13_hv_pmos w=2u l=2u $ matches xlpp
xlrp latch_p int_p VDDA VDDA sg13_hv_pmos w=8u l=1u $ holds latch_p high until int_p rises
xlrn latch_n int_n VDDA VDDA sg13_hv_pmos w=8u l=1u $ matches xlrp

* set-reset latch
* The buffers keep the set-reset latch off the latch nodes. Loaded directly, the previous
* decision shifted the next one by about 1 mV. While en is low, reset is held high, so q is low
* and the operating point has one solution; set's buffer is the same nand with its input tied high.
xbpp set latch_p VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ minimum, equal load on both latch nodes
xbpq set VDDA VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ off, matches xbnq
xbpn set latch_p bpm VSS sg13_hv_nmos w=1u l=0.5u $ minimum
xbpm bpm VDDA VSS VSS sg13_hv_nmos w=1u l=0.5u $ on, matches xbnm
xbnp reset latch_n VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ minimum
xbnq reset en VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ holds reset high while en is low
xbnn reset latch_n bnm VSS sg13_hv_nmos w=1u l=0.5u $ minimum
xbnm bnm en VSS VSS sg13_hv_nmos w=1u l=0.5u $ nand with en
xsp1 nor_q_b set VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ series pair, twice the nmos
xsp2 q_b q nor_q_b VDDA sg13_hv_pmos w=2u l=0.5u $ series pair, twice the nmos
xsn1 q_b set VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum
xsn2 q_b q VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum
xrp1 nor_q reset VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ series pair, twice the nmos
xrp2 q q_b nor_q VDDA sg13_hv_pmos w=2u l=0.5u $ series pair, twice the nmos
xrn1 q reset VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum
xrn2 q q_b VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum

* output on VDDD
xoup out q VDDD VSS sg13_hv_nmos w=2u l=0.5u $ gate at VDDA, so the pull-up reaches VDDD
xodn out q_b VSS VSS sg13_hv_nmos w=1u l=0.5u $ pulls a 5 fF input down in well under 1 ns

* estimated wire loads
cw1 hold_b VSS 4f
cw2 held_p VSS 2f
cw3 held_n VSS 2f
cw4 bias_p VSS 4f
cw5 vcas VSS 2f
cw6 pre_tail VSS 4f
cw7 pre_dp VSS 2f
cw8 pre_dn VSS 2f
cw9 pre_p VSS 3f
cw10 pre_n VSS 3f
cw11 strobe_b VSS 3f
cw12 strobe_d VSS 2f
cw13 int_tail VSS 2f
cw14 int_p VSS 3f
cw15 int_n VSS 3f
cw16 latch_tail VSS 1f
cw17 latch_p VSS 3f
cw18 latch_n VSS 3f
cw19 set VSS 2f
cw20 reset VSS 2f
cw25 bpm VSS 1f
cw26 bnm VSS 1f
cw21 nor_q_b VSS 1f
cw22 nor_q VSS 1f
cw23 q VSS 3f
cw24 q_b VSS 3f
.ends comparator
