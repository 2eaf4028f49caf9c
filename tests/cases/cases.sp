* test inputs of the wrdata readers in benches/measure.py, run by make_cases.py
vin in 0 dc 0 ac 1 pwl(0 0 1u 1 2u -0.5 3u 0.25)
r1 in a 1k                 $ two-section rc ladder for the ac readers
c1 a 0 1n
r2 a b 1k
c2 b 0 1n
r3 in h 2k                 $ divider for the transient reader
r4 h 0 2k
.control
ac dec 4 1k 10meg
wrdata rc_ladder_ac.dat v(a) v(b)
set wr_singlescale
wrdata rc_ladder_ac_single.dat v(a) v(b)
unset wr_singlescale
tran 60n 3u
wrdata divider_tran.dat v(in) v(h)
.endc
.end
