* frame_vee_rows frame test array
*
* Two rows of knit_buf | knit_ef. Row 1 lies mirrored in y below row 0, and
* the two rows share one VEE rail. In each row abutment joins Y and Y_N of
* knit_buf to A and A_N of knit_ef on track pair 0. VCC and VBT stand in
* one piece per row, and the level above joins them.

.include ../../../cells/knit_buf.cdl
.include ../../../cells/knit_ef.cdl

.subckt frame_vee_rows A0 A0_N Y0 Y0_N A1 A1_N Y1 Y1_N VCC VEE VBT

* row 0
X0BUF A0 A0_N LINE0 LINE0_N VCC VEE VBT knit_buf
X0EF LINE0 LINE0_N Y0 Y0_N VCC VEE VBT knit_ef

* row 1
X1BUF A1 A1_N LINE1 LINE1_N VCC VEE VBT knit_buf
X1EF LINE1 LINE1_N Y1 Y1_N VCC VEE VBT knit_ef

.ends frame_vee_rows
