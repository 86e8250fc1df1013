* line load RL against the first one

* run.sh fills in RL's width and length in um and the line current in mA
* from layout/frame.json, and the resistor corner and temperature.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib RESCORNER
.temp TEMPERATURE

* supplies, VCC is ground and the resistor bodies sit at VEE as in a slice
VVEE VEE 0 -4.2

* the first RL, rppd w = 2 um, l = 0.5 um
XFIRST 0 FIRST VEE rppd w=2u l=0.5u
IFIRST FIRST VEE LINECURRENTm

* RL as the frame draws it
XLOAD 0 LOAD VEE rppd w=RLWIDTHu l=RLLENGTHu
ILOAD LOAD VEE LINECURRENTm

.control
op

* each resistance at the line current, and how far the two lie apart
let first_ohm = -v(first) / (LINECURRENT * 1e-3)
let load_ohm = -v(load) / (LINECURRENT * 1e-3)
let difference_pct = 100 * (load_ohm / first_ohm - 1)
echo "corner RESCORNER temp TEMPERATURE current LINECURRENT mA"
echo "first rppd w = 2 l = 0.5 r_ohm = $&first_ohm"
echo "load rppd w = RLWIDTH l = RLLENGTH r_ohm = $&load_ohm"
echo "difference_pct = $&difference_pct"
.endc
.end
