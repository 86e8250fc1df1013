# Floor and ceiling with the junction held at the stated temperature (self-heating off)
import itertools
from headroom import bench, run, devices, node

for selft in (1, 0):
    for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 0, 4.074), ("ss", "wcs", "wcs", 0, 4.074),
                                       ("tt", "typ", "typ", 100, 4.326), ("ss", "wcs", "wcs", 100, 4.326)]:
        worst_ce = worst_bc = None
        for state in (0, 1):
            net = bench(hbt, res, temp, vdd, state).replace("npn13G2 Nx=", f"npn13G2 selft={selft} Nx=")
            net, v = run(net, f"sh{selft}_{cname}_{temp}_{vdd}_{state}")
            for d, c, b, e in devices(net):
                if "dut" not in d:
                    continue
                vce = node(v, c) - node(v, e); vbc = node(v, b) - node(v, c)
                if worst_ce is None or vce > worst_ce[0]: worst_ce = (vce, d, state)
                if worst_bc is None or vbc > worst_bc[0]: worst_bc = (vbc, d, state)
            vbe_rep = v["vbt"] - v["rep_e"]
        print(f"selft={selft} {cname} T={temp} vdd={vdd}: vce_max {worst_ce[0]:.3f} {worst_ce[1]} s{worst_ce[2]}  vbc_max {worst_bc[0]:+.3f} {worst_bc[1]} s{worst_bc[2]}  VBE(rep)={vbe_rep:.4f} VRE={v['rep_e']:.4f}", flush=True)
