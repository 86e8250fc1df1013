# knit_buf input stage with an AC-coupled off-chip input centred on VCC
#
# knit_term50 and RL return both sides to VCC, so a coupling capacitor leaves the
# line's mean at VCC instead of 0.15 V below it. The input levels here are
# VCC + a/2 and VCC - a/2 for the differential amplitudes a below.
import itertools
from slices import replica, buf, header
from headroom import run, devices, node

def bench(hbt, res, temp, vdd, state, hi, lo):
    a, an = (hi, lo) if state else (lo, hi)
    net = header(hbt, res, temp, vdd) + replica()
    net += f"Vina l1 0 {{{vdd}+{a}}}\nVinb l1n 0 {{{vdd}+{an}}}\n"
    net += buf("dut_buf", "l1", "l1n", "y", "yn")
    net += "XRfixa vcc y 0 rppd w=2e-6 l=0.5e-6\nXRfixb vcc yn 0 rppd w=2e-6 l=0.5e-6\n"
    net += ".control\nop\nprint all\n.endc\n.end\n"
    return net

cases = [("knit levels 0/-0.30", 0.0, -0.30), ("AC-coupled 600 mVppd", 0.15, -0.15), ("AC-coupled 800 mVppd", 0.20, -0.20)]
for label, hi, lo in cases:
    for cname, hbt, res in (("tt", "typ", "typ"), ("ss", "wcs", "wcs")):
        for temp, vdd in itertools.product([0, 100], [4.074, 4.326]):
            wce = wbc = None
            for state in (0, 1):
                net, v = run(bench(hbt, res, temp, vdd, state, hi, lo), f"ac_{cname}_{temp}_{vdd}_{state}_{hi}")
                for d, c, b, e in devices(net):
                    if "dut" not in d: continue
                    vce = node(v, c) - node(v, e); vbc = node(v, b) - node(v, c)
                    if wce is None or vce > wce[0]: wce = (vce, d)
                    if wbc is None or vbc > wbc[0]: wbc = (vbc, d)
            flag = " FAIL" if wce[0] > 1.6 or wbc[0] > 0.3 else ""
            print(f"{label:22s} {cname} T={temp:3d} VEE=-{vdd}: vce_max {wce[0]:.3f} ({wce[1]})  vbc_max {wbc[0]:+.3f} ({wbc[1]}){flag}", flush=True)
