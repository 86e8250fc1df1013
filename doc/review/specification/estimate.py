# CPU estimate of knit_ser4's specification rows from the measured chain run
#
# Anchor: 449 npn13G2 (56 knit_buf stages), 5.0 ns of PRBS7 at 64 Gb/s, pre-layout,
# one thread: 106.6 CPU s with KLU, 526.2 CPU s with the default Sparse solver.
ANCHOR_NS = 5.0
CPU = {"KLU": 106.6, "Sparse": 526.2}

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
for solver, s in CPU.items():
    rate = s / ANCHOR_NS
    print(f"{solver:6s}: {rate:.1f} CPU s per ns -> {2*per_corner*rate/60:.0f} CPU min for knit_ser4's rows alone (line: 25 for every row)")
    prbs_only = 2 * 4 * 4.5 * rate / 60
    print(f"        ser4_prbs runs alone: {prbs_only:.0f} CPU min")
