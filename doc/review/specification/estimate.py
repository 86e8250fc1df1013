# CPU estimate of knit_ser4's specification rows from the measured chain run
#
# The anchor is the longest chain run of budget_chain.py, once with each
# solver, read from the output file named on the command line:
#   estimate.py output/chain.out
import re, sys

LINE = re.compile(r"stages=(\d+) hbt=(\d+) bits=(\d+) sim=([0-9.]+) ns solver=(\w+) \((\w+)\) cpu=([0-9.]+) s .* rc=0$")

# Read the CPU seconds of the longest run that both solvers completed
chain_runs = {}
machine = "unknown machine"
with open(sys.argv[1]) as chain:
    for line in chain:
        if line.startswith("machine: "):
            machine = line.strip()[len("machine: "):]
        m = LINE.match(line.strip())
        if m:
            stages, hbt, bits, ns, solver, option, cpu = m.groups()
            chain_runs.setdefault((int(stages), int(bits)), {})[solver] = (int(hbt), float(ns), float(cpu))
both = [key for key, solvers in chain_runs.items() if {"klu", "sparse"} <= solvers.keys()]
if not both:
    sys.exit(f"{sys.argv[1]}: no chain run with both KLU and the default solver")
anchor = chain_runs[max(both, key=lambda key: chain_runs[key]["klu"][1])]
hbt, anchor_ns, _ = anchor["klu"]
cpu = {"KLU": anchor["klu"][2], "Sparse": anchor["sparse"][2]}
print(f"anchor: {hbt} npn13G2, {anchor_ns:.2f} ns of PRBS7, {cpu['KLU']:.1f} CPU s with KLU, "
      f"{cpu['Sparse']:.1f} CPU s with the default Sparse solver, on {machine}")

# Simulated ns per corner, as the specification asks for them (assumed run lengths)
runs = [
    ("ser4_prbs: 2 start states x 2 launch limits, 254 bits + ~30 bits start-up", 4, 4.5),
    ("ser4_window: setup and hold searched, 6 steps a side, ~6 words a step", 12, 1.5),
    ("ser4_mismatch: 2 data levels x 3 fixed samples, 4 CK periods at 4 GHz", 6, 1.0),
    ("ser4_trim: 5 offsets", 5, 1.0),
]
per_corner = sum(n * ns for _, n, ns in runs)
for what, n, ns in runs:
    print(f"{n:3d} runs x {ns:.1f} ns  {what}")
print(f"per corner {per_corner:.0f} ns, two corners {2*per_corner:.0f} ns")
for solver, s in cpu.items():
    rate = s / anchor_ns
    print(f"{solver:6s}: {rate:.1f} CPU s per ns -> {2*per_corner*rate/60:.0f} CPU min for knit_ser4's rows alone (line: 25 for every row)")
    prbs_only = 2 * 4 * 4.5 * rate / 60
    print(f"        ser4_prbs runs alone: {prbs_only:.0f} CPU min")
