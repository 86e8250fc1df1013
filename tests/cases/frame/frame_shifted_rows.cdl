* frame_shifted_rows frame test array
*
* Two rows of knit_buf | knit_buf. Row 1 lies mirrored in y above row 0 and
* one column to the right, and the two rows share one VCC rail. In each row
* abutment joins Y and Y_N of the first knit_buf to A and A_N of the second
* on track pair 0. VEE and VBT stand in one piece per row, and the level
* above joins them.

.include ../../../cells/knit_buf.cdl

.subckt frame_shifted_rows A0 A0_N Y0 Y0_N A1 A1_N Y1 Y1_N VCC VEE VBT

* row 0
X0FIRST A0 A0_N LINE0 LINE0_N VCC VEE VBT knit_buf
X0SECOND LINE0 LINE0_N Y0 Y0_N VCC VEE VBT knit_buf

* row 1
X1FIRST A1 A1_N LINE1 LINE1_N VCC VEE VBT knit_buf
X1SECOND LINE1 LINE1_N Y1 Y1_N VCC VEE VBT knit_buf

.ends frame_shifted_rows
