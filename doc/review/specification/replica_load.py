# Tail-current error of the replica fixture against the tail current it feeds
#
# Each load is a knit_buf tail, Nx=3 over rppd 3 um x 1 um, collector held at
# 1.4 V above VEE. A 0 V meter under the first tail's emitter reads its
# current, and the swing is twice that current into an ideal 100 ohm load.
import os, re, subprocess, sys
from slices import replica, header

NOMINAL = 3e-3                            # knit_buf's tail
LOAD = 100.0                              # line load, ohm

def bench(hbt, res, temp, vdd, ntail_nx3):
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "") + replica()
    net += "Vcol col 0 1.4\n"
    net += "XQt col vbt te 0 npn13G2 Nx=3 m=1\nVm te tm 0\nXRt tm 0 0 rppd w=3e-6 l=1e-6\n"
    if ntail_nx3 > 1:
        net += f"XQo col vbt to 0 npn13G2 Nx=3 m={ntail_nx3-1}\nXRo to 0 0 rppd w=3e-6 l=1e-6 m={ntail_nx3-1}\n"
    net += ".control\nop\nprint i(vm)\n.endc\n.end\n"
    return net

def tail_current(net, path):
    # Run one operating point and return the metered emitter current
    open(path, "w").write(net)
    folder, name = os.path.split(path)
    r = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder,
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    m = re.search(r"i\(vm\) = ([-0-9.e+]+)", r.stdout)
    if r.returncode or not m:
        sys.exit(f"no tail current from {path} (ngspice rc {r.returncode})")
    return float(m.group(1))

if __name__ == "__main__":
    for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 27, 4.2), ("ss", "wcs", "wcs", 0, 4.074), ("ss", "wcs", "wcs", 100, 4.074)]:
        for n in (1, 4, 10, 20, 33, 50, 80):
            i = tail_current(bench(hbt, res, temp, vdd, n), f"replica/r_{cname}_{temp}_{n}.cir")
            error = 100 * (i - NOMINAL) / NOMINAL
            swing = 2 * i * LOAD
            print(f"{cname} T={temp:3d} tails {n:3d} ({3*n:3d} mA on one replica): tail {i*1e3:.3f} mA, "
                  f"error {error:+.1f} %, swing {swing*1e3:.0f} mVppd into 100 ohm", flush=True)
