* knit_ef emitter follower

.subckt knit_ef A A_N Y Y_N VCC VEE VBT

* line load, 100 ohm per side
XRLOAD_P VCC A VEE rppd w=7.5e-6 l=2.61e-6
XRLOAD_N VCC A_N VEE rppd w=7.5e-6 l=2.61e-6

* first followers to L1, Nx = 2 at about 1.4 mA as knit_buf's, so that
* they keep conducting while they pull the second followers' bases down;
* rppd 3.2 um wide runs near 115 C at ff and 100 C. It is bent by the
* PCell into two legs of 12.33 um and written as drawn, with its bend b and
* the bend's spacing ps, so that the kit's model counts the bend as it does
* in the extracted netlist. That gives about 2.32 kohm at tt and 27 C.
XQFOLLOW1_P VCC A FOLLOW1_P VEE npn13G2 Nx=2
XQFOLLOW1_N VCC A_N FOLLOW1_N VEE npn13G2 Nx=2
XRFOLLOW1_P FOLLOW1_P VEE VEE rppd w=3.2e-6 l=12.33e-6 b=1 ps=0.18e-6
XRFOLLOW1_N FOLLOW1_N VEE VEE rppd w=3.2e-6 l=12.33e-6 b=1 ps=0.18e-6

* shared collector diode, which keeps the second followers' VCE under 1.6 V;
* Nx = 8 keeps it near 112 C at ff and 100 C
XQCOLLECTOR VCC VCC COLLECTOR VEE npn13G2 Nx=8

* second followers to L2, resistor-biased, about 2 mA, Nx = 3 so that no
* emitter carries more than its cuts hold this hot; rppd 5 um wide runs
* near 115 C at ff and 100 C. It is bent by the PCell into two legs of
* 8.355 um, written as drawn, about 1.17 kohm at tt and 27 C.
XQFOLLOW2_P COLLECTOR FOLLOW1_P Y VEE npn13G2 Nx=3
XQFOLLOW2_N COLLECTOR FOLLOW1_N Y_N VEE npn13G2 Nx=3
XRFOLLOW2_P Y VEE VEE rppd w=5e-6 l=8.355e-6 b=1 ps=0.18e-6
XRFOLLOW2_N Y_N VEE VEE rppd w=5e-6 l=8.355e-6 b=1 ps=0.18e-6

.ends knit_ef
