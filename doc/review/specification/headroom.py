# Headroom of knit_buf and knit_ef at the four points and both corners
import re, subprocess, sys, os, itertools
from slices import replica, buf, ef, header

def bench(hbt, res, temp, vdd, state):
    hi, lo = f"{vdd}", f"{vdd}-0.3"
    a, an = (hi, lo) if state else (lo, hi)
    net = header(hbt, res, temp, vdd) + replica()
    net += f"Vina in1 0 {{{a}}}\nVinb in1n 0 {{{an}}}\n"
    net += f"Vinc in2 0 {{{a}}}\nVind in2n 0 {{{an}}}\n"
    net += buf("drv1", "in1", "in1n", "l1", "l1n")
    net += buf("dut_buf", "l1", "l1n", "y", "yn")
    net += "XRfixa vcc y 0 rppd w=2e-6 l=0.5e-6\nXRfixb vcc yn 0 rppd w=2e-6 l=0.5e-6\n"
    net += buf("drv2", "in2", "in2n", "l2", "l2n")
    net += ef("dut_ef", "l2", "l2n", "ey", "eyn")
    net += "Cya ey vcc 20f\nCyb eyn vcc 20f\n"
    net += ".control\nop\nprint all\n.endc\n.end\n"
    return net

def run(net, tag):
    path = f"stack/{tag}.cir"
    open(path, "w").write(net)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    if r.returncode:
        sys.exit(f"ngspice failed on {path} (rc {r.returncode})")
    out = r.stdout
    v = {}
    for line in out.splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            v[m.group(1).lower()] = float(m.group(2))
    return net, v

def devices(net):
    for line in net.splitlines():
        if line.startswith("XQ"):
            f = line.split()
            yield f[0].lower(), f[1].lower(), f[2].lower(), f[3].lower()

def node(v, n):
    return 0.0 if n == "0" else v[n]

if __name__ == "__main__":
    corners = {"tt": ("typ", "typ"), "ss": ("wcs", "wcs")}
    rows = []
    for cname, (hbt, res) in corners.items():
        for temp, vdd in itertools.product([0, 27, 100], [4.074, 4.2, 4.326]):
            for state in (0, 1):
                tag = f"{cname}_{temp}_{vdd}_{state}"
                net, v = run(bench(hbt, res, temp, vdd, state), tag)
                if not v:
                    print("NO OUTPUT", tag); sys.exit(1)
                for d, c, b, e in devices(net):
                    vce = node(v, c) - node(v, e)
                    vbc = node(v, b) - node(v, c)
                    dt = v.get(f"{d}.t", float("nan"))
                    rows.append((cname, temp, vdd, state, d, vce, vbc, dt))
                extra = {k: v[k] for k in ("vbt", "rep_e", "l1", "l1n", "y", "yn", "ey", "eyn", "dut_buf_bias", "dut_buf_fa", "dut_buf_fb") if k in v}
                print(tag, " ".join(f"{k}={x:.4f}" for k, x in extra.items()), flush=True)
    with open("stack/headroom.tsv", "w") as f:
        for r in rows:
            f.write("\t".join(str(x) for x in r) + "\n")
    # worst per slice and point
    for cname in corners:
        for temp, vdd in itertools.product([0, 27, 100], [4.074, 4.2, 4.326]):
            for sl in ("dut_buf", "dut_ef"):
                sel = [r for r in rows if r[0] == cname and r[1] == temp and r[2] == vdd and r[4].endswith(sl)]
                mce = max(sel, key=lambda r: r[5]); mbc = max(sel, key=lambda r: r[6])
                print(f"{cname} T={temp:3d} vdd={vdd} {sl:8s} vce_max {mce[5]:.3f} ({mce[4]}, s{mce[3]})  vbc_max {mbc[6]:+.3f} ({mbc[4]}, s{mbc[3]})")
