* knit_ef emitter follower

.subckt knit_ef A A_N Y Y_N VCC VEE VBT

* line load, 100 ohm per side
XRLOAD_P VCC A VEE rppd w=3e-6 l=0.885e-6
XRLOAD_N VCC A_N VEE rppd w=3e-6 l=0.885e-6

* first followers to L1, Nx = 2 at about 1.4 mA as knit_buf's, so that
* they keep conducting while they pull the second followers' bases down;
* rppd 1.7 um wide carries up to 2.04 mA
XQFOLLOW1_P VCC A FOLLOW1_P VEE npn13G2 Nx=2
XQFOLLOW1_N VCC A_N FOLLOW1_N VEE npn13G2 Nx=2
XRFOLLOW1_P FOLLOW1_P VEE VEE rppd w=1.7e-6 l=14.96e-6
XRFOLLOW1_N FOLLOW1_N VEE VEE rppd w=1.7e-6 l=14.96e-6

* shared collector diode, which keeps the second followers' VCE under 1.6 V
XQCOLLECTOR VCC VCC COLLECTOR VEE npn13G2 Nx=2

* second followers to L2, resistor-biased, about 2 mA; rppd 2.3 um wide
* carries up to 2.76 mA
XQFOLLOW2_P COLLECTOR FOLLOW1_P Y VEE npn13G2 Nx=2
XQFOLLOW2_N COLLECTOR FOLLOW1_N Y_N VEE npn13G2 Nx=2
XRFOLLOW2_P Y VEE VEE rppd w=2.3e-6 l=10.14e-6
XRFOLLOW2_N Y_N VEE VEE rppd w=2.3e-6 l=10.14e-6

.ends knit_ef
