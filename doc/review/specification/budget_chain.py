# CPU time of one macro-sized PRBS run, pre-layout
#
# A chain of knit_buf stages at 64 Gb/s stands in for knit_ser4's device count.
# The longest run goes once with ngspice's default solver and once with KLU,
# and the two outputs are compared. estimate.py reads the CPU seconds from
# what this prints.
import os, re, resource, subprocess, sys, time
import numpy as np
from slices import replica, buf, header
from tran_buf import prbs7, pwl, UI

# stages, bits, solver option
RUNS = [(8, 64, "default"), (56, 64, "default"), (56, 320, "default"), (56, 320, "klu")]

def bench(nstages, nbits, solver, tag, hbt="typ", res="typ", temp=27, vdd=4.2):
    bits = [0, 0] + (prbs7(127) * 3)[:nbits]
    net = header(hbt, res, temp, vdd).replace(".options savecurrents\n", "") + replica()
    net += f"Vina s0 0 PWL({pwl(bits, vdd, vdd-0.3)})\nVinb s0n 0 PWL({pwl(bits, vdd, vdd-0.3, invert=True)})\n"
    for i in range(nstages):
        net += buf(f"b{i}", f"s{i}", f"s{i}n", f"s{i+1}", f"s{i+1}n")
    net += f"XRfa vcc s{nstages} 0 rppd w=2e-6 l=0.5e-6\nXRfb vcc s{nstages}n 0 rppd w=2e-6 l=0.5e-6\n"
    tstop = len(bits) * UI
    net += ".options method=gear\n"
    if solver == "klu":
        net += ".options klu\n"
    net += f".control\nset num_threads=1\ntran 0.1p {tstop:.4e} 0 0.2p\nwrdata {tag}_out.txt v(s{nstages})-v(s{nstages}n)\n.endc\n.end\n"
    return net

def machine():
    # Name the processor and the simulator, since CPU seconds depend on both
    model = "unknown processor"
    if os.path.exists("/proc/cpuinfo"):
        for line in open("/proc/cpuinfo"):
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    version = re.search(r"ngspice-(\S+)", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    return f"{model}, ngspice-{version.group(1) if version else 'unknown'}"

print(f"machine: {machine()}, one thread", flush=True)
failed = False
waves = {}
for nstages, nbits, solver in RUNS:
    tag = f"chain_{nstages}_{nbits}_{solver}"
    open(f"budget/{tag}.cir", "w").write(bench(nstages, nbits, solver, tag))

    # Time the ngspice process alone, from its resource usage
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    w0 = time.time()
    r = subprocess.run(["ngspice", "-b", f"{tag}.cir"], capture_output=True, text=True, cwd="budget",
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - t0
    wall = time.time() - w0

    # Name the solver that ngspice reports, and fail a run that used another
    used = re.search(r"Using (\S+).* as Direct Linear Solver", r.stdout + r.stderr)
    used = used.group(1).lower() if used else "none"
    wanted = "klu" if solver == "klu" else "sparse"
    if r.returncode or used != wanted:
        failed = True
    print(f"stages={nstages} hbt={8*nstages+1} bits={nbits} sim={nbits*UI*1e9:.2f} ns solver={used} ({solver}) "
          f"cpu={cpu:.1f} s wall={wall:.1f} s rc={r.returncode}", flush=True)
    if r.returncode == 0:
        waves[(nstages, nbits, solver)] = np.loadtxt(f"budget/{tag}_out.txt")

# Compare the two solvers on the longest run, on the default run's time points
if not failed:
    base, klu = waves[(56, 320, "default")], waves[(56, 320, "klu")]
    difference = np.max(np.abs(np.interp(base[:, 0], klu[:, 0], klu[:, 1]) - base[:, 1]))
    print(f"stages=56 bits=320: KLU against default, largest difference of the output {difference*1e3:.4f} mV", flush=True)
sys.exit(1 if failed else 0)
