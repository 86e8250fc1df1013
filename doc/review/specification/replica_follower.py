# Replica with a base-current follower, for comparison with the plain replica
import subprocess, os, re
from slices import header

R = {("tt", 27): 109.6966, ("ss", 0): 118.5239, ("ss", 100): 118.0986}

def bench(hbt, res, temp, vdd, n):
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "")
    # Feed the reference into the diode's collector; a follower drives VBT and every base
    net += "Iref vcc rc 1m\nXQrep rc vbt rep_e 0 npn13G2 Nx=1\nXRrep rep_e 0 0 rppd w=1e-6 l=1e-6\n"
    net += "XQbf vcc rc vbt 0 npn13G2 Nx=1\nXRbf vbt 0 0 rppd w=0.5e-6 l=6e-6\n"
    net += "Vcol col 0 1.4\nXQt col vbt te 0 npn13G2 Nx=3\nXRt te 0 0 rppd w=3e-6 l=1e-6\n"
    net += f"XQo col vbt to 0 npn13G2 Nx=3 m={n-1}\nXRo to 0 0 rppd w=3e-6 l=1e-6 m={n-1}\n"
    net += ".control\nop\nprint v(te) v(vbt)\n.endc\n.end\n"
    return net

for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 27, 4.2), ("ss", "wcs", "wcs", 100, 4.074)]:
    for n in (2, 33, 80):
        path = f"replica/h_{cname}_{temp}_{n}.cir"
        open(path, "w").write(bench(hbt, res, temp, vdd, n))
        out = subprocess.run(["ngspice", "-b", os.path.basename(path)], capture_output=True, text=True, cwd="replica",
                             env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")).stdout
        te = float(re.search(r"v\(te\) = ([-0-9.e+]+)", out).group(1))
        i = te / R[(cname, temp)]
        print(f"follower {cname} T={temp:3d} tails {n:3d} ({3*n} mA): tail {i*1e3:.3f} mA, error {100*(i-3e-3)/3e-3:+.1f} %", flush=True)
