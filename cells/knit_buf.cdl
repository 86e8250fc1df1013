* knit_buf CML buffer

.subckt knit_buf A A_N Y Y_N VCC VEE VBT

* line load, 100 ohm per side
XRLOAD_P VCC A VEE rppd w=3e-6 l=0.885e-6
XRLOAD_N VCC A_N VEE rppd w=3e-6 l=0.885e-6

* input followers to L1, resistor-biased
XQFOLLOW_P VCC A FOLLOW_P VEE npn13G2 Nx=1
XQFOLLOW_N VCC A_N FOLLOW_N VEE npn13G2 Nx=1
XRFOLLOW_P FOLLOW_P VEE VEE rppd w=0.5e-6 l=6e-6
XRFOLLOW_N FOLLOW_N VEE VEE rppd w=0.5e-6 l=6e-6

* current switch, crossed so that Y follows A
XQSWITCH_P CASCODE_N FOLLOW_P COMMON VEE npn13G2 Nx=2
XQSWITCH_N CASCODE_P FOLLOW_N COMMON VEE npn13G2 Nx=2

* tail source, 3 mA, with one collector diode for the spare VBE
XQDIODE COMMON COMMON TAIL VEE npn13G2 Nx=3
XQTAIL TAIL VBT DEGEN VEE npn13G2 Nx=3
XRTAIL DEGEN VEE VEE rppd w=3e-6 l=1e-6

* base stage driving the line
XQBASE_P Y BIAS CASCODE_P VEE npn13G2 Nx=2
XQBASE_N Y_N BIAS CASCODE_N VEE npn13G2 Nx=2

* base-stage bias divider, about -0.15 V
XRBIAS_TOP VCC BIAS VEE rppd w=0.5e-6 l=0.7e-6
XRBIAS_BOTTOM BIAS VEE VEE rppd w=0.5e-6 l=26e-6

.ends knit_buf
