# Floor and ceiling with the junction held at the stated temperature (self-heating off)
#
# With self-heating on, each line also gives the range of the junction's rise
# above the die over the devices of both slices under test, each device taken
# in the state where it is hotter.
from headroom import bench, run, devices, node

for selft in (1, 0):
    for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 0, 4.074), ("ss", "wcs", "wcs", 0, 4.074),
                                       ("tt", "typ", "typ", 100, 4.326), ("ss", "wcs", "wcs", 100, 4.326)]:
        worst_ce = worst_bc = None
        rise = {}
        for state in (0, 1):
            net = bench(hbt, res, temp, vdd, state).replace("npn13G2 Nx=", f"npn13G2 selft={selft} Nx=")
            net, v = run(net, f"sh{selft}_{cname}_{temp}_{vdd}_{state}")
            for d, c, b, e in devices(net):
                if "dut" not in d:
                    continue
                vce = node(v, c) - node(v, e); vbc = node(v, b) - node(v, c)
                if worst_ce is None or vce > worst_ce[0]: worst_ce = (vce, d, state)
                if worst_bc is None or vbc > worst_bc[0]: worst_bc = (vbc, d, state)
                if selft:
                    rise[d] = max(rise.get(d, 0.0), v[f"{d}.t"])
            vbe_rep = v["vbt"] - v["rep_e"]
        heat = f"  rise {min(rise.values()):.1f} to {max(rise.values()):.1f} K" if selft else ""
        print(f"selft={selft} {cname} T={temp} vdd={vdd}: vce_max {worst_ce[0]:.3f} {worst_ce[1]} s{worst_ce[2]}  vbc_max {worst_bc[0]:+.3f} {worst_bc[1]} s{worst_bc[2]}  VBE(rep)={vbe_rep:.4f} VRE={v['rep_e']:.4f}{heat}", flush=True)
