* frame test arrays static levels

* supplies
VCC VCC 0 {vdd}
VEE VEE 0 0

* fixtures
.include benches/fixtures.sp

* tail bias, one replica for each row of an array
* A replica serves at most 12 mA of tails, and a row holds 3 mA (knit_buf 3,
* knit_ef none) or 6 mA (two knit_buf). The extracted array has one VBT port for
* the VBT tracks of both rows, so two replicas in parallel on it give each row
* the bias of its own replica.
XREPLICA_VCC_ROWS_0 VCC_ROWS_VBT VCC VEE replica
XREPLICA_VCC_ROWS_1 VCC_ROWS_VBT VCC VEE replica
XREPLICA_VEE_ROWS_0 VEE_ROWS_VBT VCC VEE replica
XREPLICA_VEE_ROWS_1 VEE_ROWS_VBT VCC VEE replica
XREPLICA_SHIFTED_ROWS_0 SHIFTED_ROWS_VBT VCC VEE replica
XREPLICA_SHIFTED_ROWS_1 SHIFTED_ROWS_VBT VCC VEE replica

* line drive of row 0, A0 high until 50 ns, then A0 low
* The sinks stand for the open collectors of a driving slice, which steer 3 mA.
* Each state lasts 50 ns so that self-heating settles. The npn13G2 has a thermal
* time constant of about 5 ns, and a stack of devices settles more slowly.
* An edge takes 1 ns, not the 0.1 ns of buf_static.sp. With two replicas on one
* VBT, ngspice stops on a 0.1 ns edge at ss (timestep too small in a replica's
* npn13G2), and the settled levels do not depend on the edge.
IVCC_ROWS_A0 VCC_ROWS_A0 VEE PWL(0 0 50n 0 51n 3m)
IVCC_ROWS_A0_N VCC_ROWS_A0_N VEE PWL(0 3m 50n 3m 51n 0)
IVEE_ROWS_A0 VEE_ROWS_A0 VEE PWL(0 0 50n 0 51n 3m)
IVEE_ROWS_A0_N VEE_ROWS_A0_N VEE PWL(0 3m 50n 3m 51n 0)
ISHIFTED_ROWS_A0 SHIFTED_ROWS_A0 VEE PWL(0 0 50n 0 51n 3m)
ISHIFTED_ROWS_A0_N SHIFTED_ROWS_A0_N VEE PWL(0 3m 50n 3m 51n 0)

* line drive of row 1, A1 low until 50 ns, then A1 high
* Row 1 runs opposite to row 0, so a row that followed the other row's input
* would print a negative swing.
IVCC_ROWS_A1 VCC_ROWS_A1 VEE PWL(0 3m 50n 3m 51n 0)
IVCC_ROWS_A1_N VCC_ROWS_A1_N VEE PWL(0 0 50n 0 51n 3m)
IVEE_ROWS_A1 VEE_ROWS_A1 VEE PWL(0 3m 50n 3m 51n 0)
IVEE_ROWS_A1_N VEE_ROWS_A1_N VEE PWL(0 0 50n 0 51n 3m)
ISHIFTED_ROWS_A1 SHIFTED_ROWS_A1 VEE PWL(0 3m 50n 3m 51n 0)
ISHIFTED_ROWS_A1_N SHIFTED_ROWS_A1_N VEE PWL(0 0 50n 0 51n 3m)

* arrays under test
XVCC_ROWS VCC_ROWS_A0 VCC_ROWS_A0_N VCC_ROWS_Y0 VCC_ROWS_Y0_N
+ VCC_ROWS_A1 VCC_ROWS_A1_N VCC_ROWS_Y1 VCC_ROWS_Y1_N VCC VEE VCC_ROWS_VBT frame_vcc_rows
XVEE_ROWS VEE_ROWS_A0 VEE_ROWS_A0_N VEE_ROWS_Y0 VEE_ROWS_Y0_N
+ VEE_ROWS_A1 VEE_ROWS_A1_N VEE_ROWS_Y1 VEE_ROWS_Y1_N VCC VEE VEE_ROWS_VBT frame_vee_rows
XSHIFTED_ROWS SHIFTED_ROWS_A0 SHIFTED_ROWS_A0_N SHIFTED_ROWS_Y0 SHIFTED_ROWS_Y0_N
+ SHIFTED_ROWS_A1 SHIFTED_ROWS_A1_N SHIFTED_ROWS_Y1 SHIFTED_ROWS_Y1_N VCC VEE SHIFTED_ROWS_VBT frame_shifted_rows

* loads, knit_ef outputs on the capacitive fixture, knit_buf outputs on the line load
XLOAD_VCC_ROWS_0 VCC_ROWS_Y0 VCC_ROWS_Y0_N VCC follower_load
XLOAD_VCC_ROWS_1 VCC_ROWS_Y1 VCC_ROWS_Y1_N VCC follower_load
XLOAD_VEE_ROWS_0 VEE_ROWS_Y0 VEE_ROWS_Y0_N VCC follower_load
XLOAD_VEE_ROWS_1 VEE_ROWS_Y1 VEE_ROWS_Y1_N VCC follower_load
XLOAD_SHIFTED_ROWS_0 SHIFTED_ROWS_Y0 SHIFTED_ROWS_Y0_N VCC VEE line_load
XLOAD_SHIFTED_ROWS_1 SHIFTED_ROWS_Y1 SHIFTED_ROWS_Y1_N VCC VEE line_load

.save v(VCC_ROWS_Y0) v(VCC_ROWS_Y0_N) v(VCC_ROWS_Y1) v(VCC_ROWS_Y1_N)
.save v(VEE_ROWS_Y0) v(VEE_ROWS_Y0_N) v(VEE_ROWS_Y1) v(VEE_ROWS_Y1_N)
.save v(SHIFTED_ROWS_Y0) v(SHIFTED_ROWS_Y0_N) v(SHIFTED_ROWS_Y1) v(SHIFTED_ROWS_Y1_N)
.tran 10p 100n

.control
run

* differential outputs
let vcc_rows_out0 = v(VCC_ROWS_Y0) - v(VCC_ROWS_Y0_N)
let vcc_rows_out1 = v(VCC_ROWS_Y1) - v(VCC_ROWS_Y1_N)
let vee_rows_out0 = v(VEE_ROWS_Y0) - v(VEE_ROWS_Y0_N)
let vee_rows_out1 = v(VEE_ROWS_Y1) - v(VEE_ROWS_Y1_N)
let shifted_rows_out0 = v(SHIFTED_ROWS_Y0) - v(SHIFTED_ROWS_Y0_N)
let shifted_rows_out1 = v(SHIFTED_ROWS_Y1) - v(SHIFTED_ROWS_Y1_N)

* settled levels, first state then second state
* Measure here, not with .meas, so that the results are vectors in batch mode.
meas tran vcc_rows_out0_first avg vcc_rows_out0 from=40n to=50n
meas tran vcc_rows_out0_second avg vcc_rows_out0 from=90n to=100n
meas tran vcc_rows_out1_first avg vcc_rows_out1 from=40n to=50n
meas tran vcc_rows_out1_second avg vcc_rows_out1 from=90n to=100n
meas tran vee_rows_out0_first avg vee_rows_out0 from=40n to=50n
meas tran vee_rows_out0_second avg vee_rows_out0 from=90n to=100n
meas tran vee_rows_out1_first avg vee_rows_out1 from=40n to=50n
meas tran vee_rows_out1_second avg vee_rows_out1 from=90n to=100n
meas tran shifted_rows_out0_first avg shifted_rows_out0 from=40n to=50n
meas tran shifted_rows_out0_second avg shifted_rows_out0 from=90n to=100n
meas tran shifted_rows_out1_first avg shifted_rows_out1 from=40n to=50n
meas tran shifted_rows_out1_second avg shifted_rows_out1 from=90n to=100n

* swing of each row, positive when Y follows A
* Row 0 has A high in the first state, row 1 in the second.
let vcc_rows_swing_mvppd = 1000*(vcc_rows_out0_first - vcc_rows_out0_second)
echo "vcc_rows_swing_mvppd = $&vcc_rows_swing_mvppd"
let vcc_rows_swing_mvppd = 1000*(vcc_rows_out1_second - vcc_rows_out1_first)
echo "vcc_rows_swing_mvppd = $&vcc_rows_swing_mvppd"
let vee_rows_swing_mvppd = 1000*(vee_rows_out0_first - vee_rows_out0_second)
echo "vee_rows_swing_mvppd = $&vee_rows_swing_mvppd"
let vee_rows_swing_mvppd = 1000*(vee_rows_out1_second - vee_rows_out1_first)
echo "vee_rows_swing_mvppd = $&vee_rows_swing_mvppd"
let shifted_rows_swing_mvppd = 1000*(shifted_rows_out0_first - shifted_rows_out0_second)
echo "shifted_rows_swing_mvppd = $&shifted_rows_swing_mvppd"
let shifted_rows_swing_mvppd = 1000*(shifted_rows_out1_second - shifted_rows_out1_first)
echo "shifted_rows_swing_mvppd = $&shifted_rows_swing_mvppd"
.endc

.end
