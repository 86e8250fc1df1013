* slice input with and without knit_term50

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib RESCORNER

.param rsource = 50

* supplies, VCC is ground
VVEE VEE 0 -4.2

* line load alone, kit rppd as in every slice input
VSA SA 0 dc -0.3 ac 1
RSA SA INA {rsource}
XRLA 0 INA VEE rppd w=2e-6 l=0.5e-6

* line load with the planned 50 ohm termination, ideal
VSB SB 0 dc -0.3 ac 1
RSB SB INB {rsource}
XRLB 0 INB VEE rppd w=2e-6 l=0.5e-6
RTB 0 INB 50

* line load with a 50 ohm termination drawn in rppd
VSC SC 0 dc -0.3 ac 1
RSC SC INC {rsource}
XRLC 0 INC VEE rppd w=2e-6 l=0.5e-6
XRTC 0 INC VEE rppd w=4e-6 l=0.5e-6

* line load with the proposed 100 ohm termination, same rppd as the load
VSD SD 0 dc -0.3 ac 1
RSD SD IND {rsource}
XRLD 0 IND VEE rppd w=2e-6 l=0.5e-6
XRTD 0 IND VEE rppd w=2e-6 l=0.5e-6

* ideal reference, 100 ohm load with 50 ohm and with 100 ohm
VSE SE 0 dc -0.3 ac 1
RSE SE INE {rsource}
RLE 0 INE 100
RTE 0 INE 50
VSF SF 0 dc -0.3 ac 1
RSF SF INF {rsource}
RLF 0 INF 100
RTF 0 INF 100

* knit_ckbuf input, offset resistors of 1 kohm to an OFS held by a source, with 100 ohm
VSG SG 0 dc -0.3 ac 1
RSG SG ING {rsource}
XRLG 0 ING VEE rppd w=2e-6 l=0.5e-6
XRTG 0 ING VEE rppd w=2e-6 l=0.5e-6
ROFSG ING OFSG 1000
VOFSG OFSG 0 dc -0.15

.control
foreach tc 0 27 100
  option temp = $tc
  echo "corner RESCORNER temp $tc"
  foreach freq 1e6 32e9
    ac lin 1 $freq $freq
    foreach case a b c d e f g
      let vin = v(in$case)
      let vsrc = v(s$case)
      let iin = (vsrc - vin) / 50
      let rin = real(vin / iin)
      let gam = (rin - 50) / (rin + 50)
      let ratio = mag(vin) / 0.5
      echo "  f $freq case $case rin = $&rin gamma = $&gam amplitude_vs_matched = $&ratio"
    end
  end
end
.endc
.end
