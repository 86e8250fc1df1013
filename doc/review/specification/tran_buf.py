# Delay and 64 Gb/s eye of knit_buf and knit_ef, pre-layout
import subprocess, os, sys, resource
import numpy as np
from slices import replica, buf, ef, header

UI = 1e-12 * 1000 / 64.0          # 64 Gb/s
EDGE = 4e-12                       # ideal source edge, 0 to 100 %

def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out

def pwl(bits, vhi, vlo, invert=False):
    pts, t = [(0, vlo if not invert else vhi)], 0.0
    prev = bits[0]
    pts = [(0.0, (vhi if prev else vlo) if not invert else (vlo if prev else vhi))]
    for i, b in enumerate(bits[1:], 1):
        if b != prev:
            t0 = i * UI - EDGE / 2
            v0 = vhi if prev else vlo
            v1 = vhi if b else vlo
            if invert: v0, v1 = (vhi + vlo - v0), (vhi + vlo - v1)
            pts.append((t0, v0)); pts.append((t0 + EDGE, v1))
            prev = b
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in pts)

def bench(hbt, res, temp, vdd, bits, tstop, sel="", inlo=-0.3, inhi=0.0):
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "") + replica()
    net += f"Vina in 0 PWL({pwl(bits, vdd+inhi, vdd+inlo)})\n"
    net += f"Vinb inn 0 PWL({pwl(bits, vdd+inhi, vdd+inlo, invert=True)})\n"
    net += buf("drv", "in", "inn", "l1", "l1n")
    net += buf("dut", "l1", "l1n", "y", "yn")
    net += "XRfixa vcc y 0 rppd w=2e-6 l=0.5e-6\nXRfixb vcc yn 0 rppd w=2e-6 l=0.5e-6\n"
    net += buf("drv2", "in", "inn", "l2", "l2n")
    net += ef("efd", "l2", "l2n", "ey", "eyn")
    net += "Cya ey vcc 20f\nCyb eyn vcc 20f\n"
    net += f".options method=gear\n.control\nset num_threads=1\ntran 0.1p {tstop} 0 0.2p\nwrdata {sel}out.txt v(l1)-v(l1n) v(y)-v(yn) v(l2)-v(l2n) v(ey)-v(eyn)\n.endc\n.end\n"
    return net

def run(net, tag):
    path = f"tran/{tag}.cir"
    open(path, "w").write(net.replace("wrdata out", f"wrdata {tag}_out").replace("wrdata ", "wrdata "))
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    r = subprocess.run(["ngspice", "-b", f"{tag}.cir"], capture_output=True, text=True, cwd="tran",
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - t0
    if r.returncode:
        sys.exit(f"ngspice failed on tran/{tag}.cir (rc {r.returncode})")
    d = np.loadtxt(f"tran/{tag}_out.txt")
    return d, cpu

def crossings(t, v):
    s = np.sign(v); idx = np.where(s[:-1] * s[1:] < 0)[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])

def delay(t, a, b):
    ca, cb = crossings(t, a), crossings(t, b)
    ds = []
    for x in ca:
        later = cb[cb > x]
        if len(later): ds.append(later[0] - x)
    return np.median(ds), min(ds), max(ds)

if __name__ == "__main__":
    bits = [0, 0, 0, 0] + prbs7(127) + [0] * 4
    tstop = len(bits) * UI
    for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 27, 4.2), ("ss", "wcs", "wcs", 100, 4.074)]:
        tag = f"prbs_{cname}"
        d, cpu = run(bench(hbt, res, temp, vdd, bits, f"{tstop:.4e}", sel=tag + "_"), tag)
        t = d[:, 0]; l1 = d[:, 1]; y = d[:, 3]; l2 = d[:, 5]; ey = d[:, 7]
        m = t > 10 * UI
        print(f"{cname}: cpu {cpu:.1f} s")
        print(f"{cname}: buf delay (median,min,max) ps", [round(float(x) * 1e12, 2) for x in delay(t[m], l1[m], y[m])])
        print(f"{cname}: ef delay (median,min,max) ps", [round(float(x) * 1e12, 2) for x in delay(t[m], l2[m], ey[m])])
        print(f"{cname}: swing l1 {np.ptp(l1[m])*1e3:.0f} y {np.ptp(y[m])*1e3:.0f} ey {np.ptp(ey[m])*1e3:.0f} mVppd")
        # eye at the buffer output: sample the centre of each bit at the median delay
        dly = delay(t[m], l1[m], y[m])[0]
        centres = np.array([(i + 0.5) * UI + dly + 0.0 for i in range(10, len(bits) - 4)])
        for nm, sig, dl in (("y", y, dly), ("ey", ey, delay(t[m], l2[m], ey[m])[0])):
            best = None
            for ph in np.linspace(-0.5, 0.5, 21) * UI:
                vs = np.interp(centres - dly + dl + ph, t, sig)
                hi = vs[vs > 0]; lo = vs[vs < 0]
                op = (hi.min() if len(hi) else 0) - (lo.max() if len(lo) else 0)
                if best is None or op > best[0]: best = (op, ph)
            print(f"{cname}: {nm} eye height at best phase {best[0]*1e3:.0f} mV (phase {best[1]*1e12:+.1f} ps)")
