* knit_buf CML buffer

.subckt knit_buf A A_N Y Y_N VCC VEE VBT

* line load, 100 ohm per side
XRLOAD_P VCC A VEE rppd w=7.5e-6 l=2.61e-6
XRLOAD_N VCC A_N VEE rppd w=7.5e-6 l=2.61e-6

* input followers to L1, Nx = 2 at about 1.4 mA, resistor-biased; rppd 3.0 um wide
* for about 117 C at ff and 100 C. Each is bent by the PCell into three legs
* of 6.545 um and written as drawn, with its bends b and their spacing ps, so
* that the kit's model counts the bends as it does in the extracted netlist.
* That gives about 2.31 kohm at tt and 27 C.
XQFOLLOW_P VCC A FOLLOW_P VEE npn13G2 Nx=2
XQFOLLOW_N VCC A_N FOLLOW_N VEE npn13G2 Nx=2
XRFOLLOW_P FOLLOW_P VEE VEE rppd w=3e-6 l=6.545e-6 b=2 ps=0.18e-6
XRFOLLOW_N FOLLOW_N VEE VEE rppd w=3e-6 l=6.545e-6 b=2 ps=0.18e-6

* current switch, crossed so that Y follows A
XQSWITCH_P CASCODE_N FOLLOW_P COMMON VEE npn13G2 Nx=2
XQSWITCH_N CASCODE_P FOLLOW_N COMMON VEE npn13G2 Nx=2

* tail source, 3 mA, with one collector diode for the spare VBE; XRTAIL is
* a third of the replica's RE, 7 um wide to stay near 113 C
XQDIODE COMMON COMMON TAIL VEE npn13G2 Nx=3
XQTAIL TAIL VBT DEGEN VEE npn13G2 Nx=3
XRTAIL DEGEN VEE VEE rppd w=7e-6 l=2.685e-6

* base stage driving the line
XQBASE_P Y BIAS CASCODE_P VEE npn13G2 Nx=2
XQBASE_N Y_N BIAS CASCODE_N VEE npn13G2 Nx=2

* keep-alive currents of the base stage, about 0.13 mA each, so that the
* emitter of the stage that is off does not drift through a long run. Each
* rppd is bent by the PCell into four legs of 11.68 um, written as drawn,
* about 25.3 kohm at tt and 27 C.
XRKEEP_P CASCODE_P VEE VEE rppd w=0.5e-6 l=11.68e-6 b=3 ps=0.18e-6
XRKEEP_N CASCODE_N VEE VEE rppd w=0.5e-6 l=11.68e-6 b=3 ps=0.18e-6

* base-stage bias divider, about -0.15 V, 0.8 um wide for about 110 C;
* XRBIAS_BOTTOM is bent by the PCell into four legs of 9.56 um, written as
* drawn, about 13.4 kohm at tt and 27 C
XRBIAS_TOP VCC BIAS VEE rppd w=0.8e-6 l=1.275e-6
XRBIAS_BOTTOM BIAS VEE VEE rppd w=0.8e-6 l=9.56e-6 b=3 ps=0.18e-6

.ends knit_buf
