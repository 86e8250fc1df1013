# Slice netlists written from the values in doc/spec.rst
#
# Frame of the benches: VEE is node 0 and VCC is at vdd, as signoff sees it.

def replica(vbt="vbt"):
    # 1 mA reference into npn13G2 Nx=1 over rppd 1 um x 1 um
    return f"""
Iref vcc {vbt} 1m
XQrep {vbt} {vbt} rep_e 0 npn13G2 Nx=1
XRrep rep_e 0 0 rppd w=1e-6 l=1e-6
"""

def buf(name, a, an, y, yn, vbt="vbt", follower_r=True):
    # knit_buf: RL, resistor-biased followers, switch Nx=2, tail Nx=3 with diode, base stage Nx=2, BIAS divider
    p = name
    return f"""
* knit_buf {name}
XRLa_{p} vcc {a} 0 rppd w=2e-6 l=0.5e-6
XRLb_{p} vcc {an} 0 rppd w=2e-6 l=0.5e-6
XQfa_{p} vcc {a} {p}_fa 0 npn13G2 Nx=1
XQfb_{p} vcc {an} {p}_fb 0 npn13G2 Nx=1
XRfa_{p} {p}_fa 0 0 rppd w=0.5e-6 l=6e-6
XRfb_{p} {p}_fb 0 0 rppd w=0.5e-6 l=6e-6
XQsa_{p} {p}_sca {p}_fa {p}_se 0 npn13G2 Nx=2
XQsb_{p} {p}_scb {p}_fb {p}_se 0 npn13G2 Nx=2
XQd_{p} {p}_se {p}_se {p}_tc 0 npn13G2 Nx=3
XQt_{p} {p}_tc {vbt} {p}_te 0 npn13G2 Nx=3
XRt_{p} {p}_te 0 0 rppd w=3e-6 l=1e-6
XQba_{p} {yn} {p}_bias {p}_sca 0 npn13G2 Nx=2
XQbb_{p} {y} {p}_bias {p}_scb 0 npn13G2 Nx=2
XRbt_{p} vcc {p}_bias 0 rppd w=0.5e-6 l=0.7e-6
XRbb_{p} {p}_bias 0 0 rppd w=0.5e-6 l=26e-6
"""

def ef(name, a, an, y, yn, vbt="vbt"):
    # knit_ef: RL, first followers with two-diode tails, second followers under a shared Nx=2 diode
    p = name
    return f"""
* knit_ef {name}
XRLa_{p} vcc {a} 0 rppd w=2e-6 l=0.5e-6
XRLb_{p} vcc {an} 0 rppd w=2e-6 l=0.5e-6
XQf1a_{p} vcc {a} {p}_e1a 0 npn13G2 Nx=1
XQf1b_{p} vcc {an} {p}_e1b 0 npn13G2 Nx=1
XQd1a_{p} {p}_e1a {p}_e1a {p}_m1a 0 npn13G2 Nx=1
XQd2a_{p} {p}_m1a {p}_m1a {p}_c1a 0 npn13G2 Nx=1
XQd1b_{p} {p}_e1b {p}_e1b {p}_m1b 0 npn13G2 Nx=1
XQd2b_{p} {p}_m1b {p}_m1b {p}_c1b 0 npn13G2 Nx=1
XQt1a_{p} {p}_c1a {vbt} {p}_t1a 0 npn13G2 Nx=1
XQt1b_{p} {p}_c1b {vbt} {p}_t1b 0 npn13G2 Nx=1
XRt1a_{p} {p}_t1a 0 0 rppd w=1e-6 l=1e-6
XRt1b_{p} {p}_t1b 0 0 rppd w=1e-6 l=1e-6
XQdc_{p} vcc vcc {p}_cd 0 npn13G2 Nx=2
XQf2a_{p} {p}_cd {p}_e1a {y} 0 npn13G2 Nx=1
XQf2b_{p} {p}_cd {p}_e1b {yn} 0 npn13G2 Nx=1
XQd3a_{p} {y} {y} {p}_c2a 0 npn13G2 Nx=1
XQd3b_{p} {yn} {yn} {p}_c2b 0 npn13G2 Nx=1
XQt2a_{p} {p}_c2a {vbt} {p}_t2a 0 npn13G2 Nx=1
XQt2b_{p} {p}_c2b {vbt} {p}_t2b 0 npn13G2 Nx=1
XRt2a_{p} {p}_t2a 0 0 rppd w=1e-6 l=1e-6
XRt2b_{p} {p}_t2b 0 0 rppd w=1e-6 l=1e-6
"""

def header(hbt, res, temp, vdd):
    return f"""* knit review bench
.lib cornerHBT.lib hbt_{hbt}
.lib cornerRES.lib res_{res}
.temp {temp}
.options savecurrents
Vcc vcc 0 {vdd}
"""
