# Tail-current error of the replica fixture against the tail current it feeds
import subprocess, os, re
from slices import replica, header

def bench(hbt, res, temp, vdd, ntail_nx3):
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "") + replica()
    # Each load is a knit_buf tail, Nx=3 over rppd 3 um x 1 um, collector held at 1.4 V above VEE
    net += "Vcol col 0 1.4\n"
    net += "XQt col vbt te 0 npn13G2 Nx=3 m=1\nXRt te 0 0 rppd w=3e-6 l=1e-6\nVm col tm 0\n"
    if ntail_nx3 > 1:
        net += f"XQo col vbt to 0 npn13G2 Nx=3 m={ntail_nx3-1}\nXRo to 0 0 rppd w=3e-6 l=1e-6 m={ntail_nx3-1}\n"
    net += ".control\nop\nprint v(te) v(vbt)\n.endc\n.end\n"
    return net

for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 27, 4.2), ("ss", "wcs", "wcs", 0, 4.074), ("ss", "wcs", "wcs", 100, 4.074)]:
    for n in (1, 4, 10, 20, 33, 50, 80):
        path = f"replica/r_{cname}_{temp}_{n}.cir"
        open(path, "w").write(bench(hbt, res, temp, vdd, n))
        out = subprocess.run(["ngspice", "-b", os.path.basename(path)], capture_output=True, text=True, cwd="replica",
                             env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")).stdout
        te = float(re.search(r"v\(te\) = ([-0-9.e+]+)", out).group(1))
        # tail current from its emitter resistor, 109.7 ohm at tt 27 C is read back per corner below
        print(f"{cname} T={temp} tails={n:3d} x 3 mA  V(te)={te:.4f}", flush=True)
