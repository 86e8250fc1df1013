* The knit_ef whose tail sources break the VCE and VBC limits, kept for the headroom bench of the stack table
* knit_ef emitter follower

.subckt knit_ef A A_N Y Y_N VCC VEE VBT

* line load, 100 ohm per side
XRLOAD_P VCC A VEE rppd w=3e-6 l=0.885e-6
XRLOAD_N VCC A_N VEE rppd w=3e-6 l=0.885e-6

* first followers to L1
XQFOLLOW1_P VCC A FOLLOW1_P VEE npn13G2 Nx=1
XQFOLLOW1_N VCC A_N FOLLOW1_N VEE npn13G2 Nx=1

* first tails, 1 mA, two collector diodes each
XQSHIFT1A_P FOLLOW1_P FOLLOW1_P SHIFT1_P VEE npn13G2 Nx=1
XQSHIFT1A_N FOLLOW1_N FOLLOW1_N SHIFT1_N VEE npn13G2 Nx=1
XQSHIFT1B_P SHIFT1_P SHIFT1_P TAIL1_P VEE npn13G2 Nx=1
XQSHIFT1B_N SHIFT1_N SHIFT1_N TAIL1_N VEE npn13G2 Nx=1
XQTAIL1_P TAIL1_P VBT DEGEN1_P VEE npn13G2 Nx=1
XQTAIL1_N TAIL1_N VBT DEGEN1_N VEE npn13G2 Nx=1
XRTAIL1_P DEGEN1_P VEE VEE rppd w=1e-6 l=1e-6
XRTAIL1_N DEGEN1_N VEE VEE rppd w=1e-6 l=1e-6

* second followers to L2, under a shared collector diode
XQCOLLECTOR VCC VCC COLLECTOR VEE npn13G2 Nx=2
XQFOLLOW2_P COLLECTOR FOLLOW1_P Y VEE npn13G2 Nx=1
XQFOLLOW2_N COLLECTOR FOLLOW1_N Y_N VEE npn13G2 Nx=1

* second tails, 1 mA, one collector diode each
XQSHIFT2_P Y Y TAIL2_P VEE npn13G2 Nx=1
XQSHIFT2_N Y_N Y_N TAIL2_N VEE npn13G2 Nx=1
XQTAIL2_P TAIL2_P VBT DEGEN2_P VEE npn13G2 Nx=1
XQTAIL2_N TAIL2_N VBT DEGEN2_N VEE npn13G2 Nx=1
XRTAIL2_P DEGEN2_P VEE VEE rppd w=1e-6 l=1e-6
XRTAIL2_N DEGEN2_N VEE VEE rppd w=1e-6 l=1e-6

.ends knit_ef
