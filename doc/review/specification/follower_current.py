# Current of knit_buf's resistor-biased followers at the four points
import itertools
from headroom import bench, run

for cname, hbt, res in (("tt", "typ", "typ"), ("ss", "wcs", "wcs")):
    for temp, vdd in itertools.product([0, 27, 100], [4.074, 4.2, 4.326]):
        if temp == 27 and vdd != 4.2: continue
        cur = []
        for state in (0, 1):
            net, v = run(bench(hbt, res, temp, vdd, state), f"fc_{cname}_{temp}_{vdd}_{state}")
            cur += [v["n.xrfa_dut_buf.nr1#flow(b_re1)"], v["n.xrfb_dut_buf.nr1#flow(b_re1)"]]
            tail = v["n.xrt_dut_buf.nr1#flow(b_re1)"]
        print(f"{cname} T={temp:3d} VEE=-{vdd}: follower {min(cur)*1e3:.3f} to {max(cur)*1e3:.3f} mA  tail {tail*1e3:.3f} mA", flush=True)
