# CPU time of one macro-sized PRBS run, pre-layout
#
# A chain of knit_buf stages at 64 Gb/s stands in for knit_ser4's device count.
import subprocess, os, re, sys, time, resource
from slices import replica, buf, header
from tran_buf import prbs7, pwl, UI

def bench(nstages, nbits, hbt="typ", res="typ", temp=27, vdd=4.2):
    bits = [0, 0] + (prbs7(127) * 3)[:nbits]
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "") + replica()
    net += f"Vina s0 0 PWL({pwl(bits, vdd, vdd-0.3)})\nVinb s0n 0 PWL({pwl(bits, vdd, vdd-0.3, invert=True)})\n"
    for i in range(nstages):
        net += buf(f"b{i}", f"s{i}", f"s{i}n", f"s{i+1}", f"s{i+1}n")
    net += f"XRfa vcc s{nstages} 0 rppd w=2e-6 l=0.5e-6\nXRfb vcc s{nstages}n 0 rppd w=2e-6 l=0.5e-6\n"
    tstop = len(bits) * UI
    net += f".options method=gear\n.control\nset num_threads=1\ntran 0.1p {tstop:.4e} 0 0.2p\nwrdata chain_out.txt v(s{nstages})-v(s{nstages}n)\n.endc\n.end\n"
    return net

for nstages, nbits in [(8, 64), (56, 64), (56, 320)]:
    path = f"budget/chain_{nstages}_{nbits}.cir"
    open(path, "w").write(bench(nstages, nbits))
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    w0 = time.time()
    r = subprocess.run(["ngspice", "-b", os.path.basename(path)], capture_output=True, text=True, cwd="budget",
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - t0
    print(f"stages={nstages} hbt={8*nstages+1} bits={nbits} sim={nbits*UI*1e9:.2f} ns cpu={cpu:.1f} s wall={time.time()-w0:.1f} s rc={r.returncode}", flush=True)
