# Replica with a base-current follower, for comparison with the plain replica
#
# The tail current is read at a 0 V meter under the first tail's emitter, as
# in replica_load.py.
from slices import header
from replica_load import NOMINAL, tail_current

def bench(hbt, res, temp, vdd, n):
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "")

    # Feed the reference into the diode's collector; a follower drives VBT and every base
    net += "Iref vcc rc 1m\nXQrep rc vbt rep_e 0 npn13G2 Nx=1\nXRrep rep_e 0 0 rppd w=1e-6 l=1e-6\n"
    net += "XQbf vcc rc vbt 0 npn13G2 Nx=1\nXRbf vbt 0 0 rppd w=0.5e-6 l=6e-6\n"
    net += "Vcol col 0 1.4\nXQt col vbt te 0 npn13G2 Nx=3\nVm te tm 0\nXRt tm 0 0 rppd w=3e-6 l=1e-6\n"
    net += f"XQo col vbt to 0 npn13G2 Nx=3 m={n-1}\nXRo to 0 0 rppd w=3e-6 l=1e-6 m={n-1}\n"
    net += ".control\nop\nprint i(vm)\n.endc\n.end\n"
    return net

for cname, hbt, res, temp, vdd in [("tt", "typ", "typ", 27, 4.2), ("ss", "wcs", "wcs", 100, 4.074)]:
    for n in (2, 33, 80):
        i = tail_current(bench(hbt, res, temp, vdd, n), f"replica/h_{cname}_{temp}_{n}.cir")
        print(f"follower {cname} T={temp:3d} tails {n:3d} ({3*n} mA): tail {i*1e3:.3f} mA, "
              f"error {100*(i-NOMINAL)/NOMINAL:+.1f} %", flush=True)
