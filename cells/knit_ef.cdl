* knit_ef emitter follower

.subckt knit_ef A A_N Y Y_N VCC VEE VBT

* line load, 100 ohm per side
XRLOAD_P VCC A VEE rppd w=3e-6 l=0.885e-6
XRLOAD_N VCC A_N VEE rppd w=3e-6 l=0.885e-6

* first followers to L1, resistor-biased as knit_buf's, about 1 mA
XQFOLLOW1_P VCC A FOLLOW1_P VEE npn13G2 Nx=1
XQFOLLOW1_N VCC A_N FOLLOW1_N VEE npn13G2 Nx=1
XRFOLLOW1_P FOLLOW1_P VEE VEE rppd w=1.4e-6 l=17.28e-6
XRFOLLOW1_N FOLLOW1_N VEE VEE rppd w=1.4e-6 l=17.28e-6

* shared collector diode, which keeps the second followers' VCE under 1.6 V
XQCOLLECTOR VCC VCC COLLECTOR VEE npn13G2 Nx=2

* second followers to L2, resistor-biased, about 2 mA; rppd 2.2 um wide
* carries up to 2.64 mA
XQFOLLOW2_P COLLECTOR FOLLOW1_P Y VEE npn13G2 Nx=2
XQFOLLOW2_N COLLECTOR FOLLOW1_N Y_N VEE npn13G2 Nx=2
XRFOLLOW2_P Y VEE VEE rppd w=2.2e-6 l=9.7e-6
XRFOLLOW2_N Y_N VEE VEE rppd w=2.2e-6 l=9.7e-6

.ends knit_ef
