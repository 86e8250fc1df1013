* knit_ef static levels

* supplies
VCC VCC 0 {vdd}
VEE VEE 0 0

* fixtures, and VBT from the replica, which knit_ef passes through unused
.include benches/fixtures.sp
XREPLICA VBT VCC VEE replica

* line drive, A high until 50 ns, then A low
* The sinks stand for the open collectors of a driving slice, which steer 3 mA.
* Each state lasts 50 ns so that self-heating settles. The npn13G2 has a thermal
* time constant of about 5 ns, and a stack of devices settles more slowly.
IA A VEE PWL(0 0 50n 0 50.1n 3m)
IA_N A_N VEE PWL(0 3m 50n 3m 50.1n 0)

* cell under test
X1 A A_N Y Y_N VCC VEE VBT knit_ef

* capacitive fixture, never a line load
XLOAD Y Y_N VCC follower_load

.save v(Y) v(Y_N)
.save @q.x1.xqfollow1_p.qnpn13g2[ic] @q.x1.xqfollow1_n.qnpn13g2[ic]
.save @q.x1.xqfollow2_p.qnpn13g2[ic] @q.x1.xqfollow2_n.qnpn13g2[ic]
.tran 10p 100n

.control
run

* settled levels, A high then A low
* Measure here, not with .meas, so that the results are vectors in batch mode.
meas tran y_high avg v(Y) from=40n to=50n
meas tran y_n_high avg v(Y_N) from=40n to=50n
meas tran y_low avg v(Y) from=90n to=100n
meas tran y_n_low avg v(Y_N) from=90n to=100n

* follower currents in both states
meas tran ic_xqfollow1_p_high avg @q.x1.xqfollow1_p.qnpn13g2[ic] from=40n to=50n
meas tran ic_xqfollow1_p_low avg @q.x1.xqfollow1_p.qnpn13g2[ic] from=90n to=100n
meas tran ic_xqfollow1_n_high avg @q.x1.xqfollow1_n.qnpn13g2[ic] from=40n to=50n
meas tran ic_xqfollow1_n_low avg @q.x1.xqfollow1_n.qnpn13g2[ic] from=90n to=100n
meas tran ic_xqfollow2_p_high avg @q.x1.xqfollow2_p.qnpn13g2[ic] from=40n to=50n
meas tran ic_xqfollow2_p_low avg @q.x1.xqfollow2_p.qnpn13g2[ic] from=90n to=100n
meas tran ic_xqfollow2_n_high avg @q.x1.xqfollow2_n.qnpn13g2[ic] from=40n to=50n
meas tran ic_xqfollow2_n_low avg @q.x1.xqfollow2_n.qnpn13g2[ic] from=90n to=100n

* name the cell for the tests
echo "bench cell knit_ef"

* swing at L2, positive when Y follows A
let swing_mvppd = 1000*((y_high - y_n_high) - (y_low - y_n_low))
echo "swing_mvppd = $&swing_mvppd"

* resistor-biased follower currents in mA, one line per state
let follower_xqfollow1_p_ma = 1000*ic_xqfollow1_p_high
echo "follower_xqfollow1_p_ma = $&follower_xqfollow1_p_ma"
let follower_xqfollow1_p_ma = 1000*ic_xqfollow1_p_low
echo "follower_xqfollow1_p_ma = $&follower_xqfollow1_p_ma"
let follower_xqfollow1_n_ma = 1000*ic_xqfollow1_n_high
echo "follower_xqfollow1_n_ma = $&follower_xqfollow1_n_ma"
let follower_xqfollow1_n_ma = 1000*ic_xqfollow1_n_low
echo "follower_xqfollow1_n_ma = $&follower_xqfollow1_n_ma"
let follower_xqfollow2_p_ma = 1000*ic_xqfollow2_p_high
echo "follower_xqfollow2_p_ma = $&follower_xqfollow2_p_ma"
let follower_xqfollow2_p_ma = 1000*ic_xqfollow2_p_low
echo "follower_xqfollow2_p_ma = $&follower_xqfollow2_p_ma"
let follower_xqfollow2_n_ma = 1000*ic_xqfollow2_n_high
echo "follower_xqfollow2_n_ma = $&follower_xqfollow2_n_ma"
let follower_xqfollow2_n_ma = 1000*ic_xqfollow2_n_low
echo "follower_xqfollow2_n_ma = $&follower_xqfollow2_n_ma"
.endc

.end
