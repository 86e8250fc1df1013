"""DDJ of the chain from ngspice's meas."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

# the pattern's lengths and rate, not its analysis
import buf_chain  # noqa: E402

# crossings before this share of the first hold are the start from the
# balanced DC point, not edges
SKIP = 0.5


def fail(message):
    sys.exit(f"meas_ddj: {message}")


def source_edges(deck):
    """Mid-points of the ramps of the sink on A_N, and their direction,
    read from the deck that ngspice ran. The first ramp leaves the
    balanced DC point and is no edge."""
    match = re.search(r"^IA_N line0_n VEE PWL\((.*?)\)", deck, re.M | re.S)
    if not match:
        fail("the deck has no PWL sink on line0_n")
    numbers = [float(word) for word in match.group(1).replace("\n+", " ").split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    edges = []
    for (start, before), (end, after) in zip(points[1:], points[2:]):
        if before != after:
            edges.append(((start + end) / 2, 1 if after > before else -1))
    return edges


def make_deck(path, divide):
    """The bench's deck with ngspice's crossing measures in its control
    block, and its step bound divided by divide."""
    deck = Path(path).read_text()
    edges = source_edges(deck)
    skip = SKIP * edges[0][0]

    # tighter step bound
    def tran(match):
        words = match.group(0).split()
        return f".tran {float(words[1]) / divide:.6e} {words[2]} 0 {float(words[4]) / divide:.6e}"
    deck = re.sub(r"^\.tran .*$", tran, deck, count=1, flags=re.M)

    # one measure per source edge
    stage = buf_chain.MEASURED_STAGE
    # print, unlike echo, keeps numdgt digits
    control = ["* crossings at stage 4 by ngspice", ".control", "set num_threads=1", "set numdgt=12", "run",
               f"let stage{stage} = v(line{stage}) - v(line{stage}_n)"]
    for number in range(1, len(edges) + 1):
        control.append(f"meas tran cross_{number} when stage{stage}=0 cross={number} td={skip:.6e}")
        control.append(f"print cross_{number}")
    control += [".endc", ".end", ""]
    return deck.split(".control", 1)[0] + "\n".join(control)


def read_crossings(path, count):
    """The crossing times that the meas deck printed, all of them."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"cross_(\d+) = (\S+)", line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                fail(f"{path}: crossing {match.group(1)} reads {match.group(2)!r}")
    if sorted(found) != list(range(1, count + 1)):
        fail(f"{path}: {len(found)} crossings, not {count}")
    return [found[number] for number in range(1, count + 1)]


def bench_figure(path, name):
    match = re.search(rf"^{name} = (\S+)$", Path(path).read_text(), re.M)
    if not match:
        fail(f"{path} has no {name}")
    return float(match.group(1))


def compare(deck_path, command_log, *meas_logs):
    deck = Path(deck_path).read_text()
    edges = source_edges(deck)

    # the measured bits of the bench's pattern
    pattern = buf_chain.make_pattern(buf_chain.DDJ_RATE_GBPS)
    first = pattern.boundary(buf_chain.LEAD_BITS)
    last = pattern.boundary(buf_chain.LEAD_BITS + buf_chain.MEASURED_BITS - 1)
    chosen = [index for index, (time, _) in enumerate(edges) if first - 1e-15 <= time <= last + 1e-15]
    unit = pattern.unit
    print(f"deck {Path(deck_path).resolve().relative_to(ROOT)}")
    print(f"{len(edges)} source edges in the deck's PWL, {len(chosen)} of them into the measured bits "
          f"({first * 1e12:.3f} to {last * 1e12:.3f} ps), UI {unit * 1e12:.3f} ps")

    # the bench's figure
    bench_ps = bench_figure(command_log, "ddj_ps")
    print(f"buf_chain.py, Python interpolation of wrdata points: ddj_ps = {bench_ps:.4f}, "
          f"ddj_ui = {bench_figure(command_log, 'ddj_ui'):.5f}")

    # ngspice's crossings, paired in order with the edges
    for log, label in zip(meas_logs, ("the bench's step bound", "a quarter of the bench's step bound")):
        crossings = read_crossings(log, len(edges))
        offsets = []
        for index in chosen:
            time, _ = edges[index]
            if crossings[index] <= time:
                fail(f"{log}: crossing {index + 1} at {crossings[index] * 1e12:.3f} ps is not after its edge")
            offsets.append(crossings[index] - time)
        spread = max(offsets) - min(offsets)
        mean = sum(offsets) / len(offsets)
        print(f"ngspice meas, {label}: ddj_ps = {spread * 1e12:.4f}, ddj_ui = {spread / unit:.5f}, "
              f"mean delay to stage 4 {mean * 1e12:.3f} ps, "
              f"difference from buf_chain.py {(spread * 1e12 - bench_ps):+.4f} ps")

    # delay by the run of equal bits before each edge, from the first log
    crossings = read_crossings(meas_logs[0], len(edges))
    groups = {}
    for index in chosen:
        time, direction = edges[index]
        run = round((time - edges[index - 1][0]) / unit)
        groups.setdefault((direction, run), []).append(crossings[index] - time)
    print("delay from source edge to stage 4 by the run of equal bits before the edge, at the bench's step bound:")
    print("  edge     run  edges  least ps  greatest ps")
    for (direction, run), values in sorted(groups.items(), key=lambda item: (-item[0][0], item[0][1])):
        name = "rising" if direction > 0 else "falling"
        print(f"  {name:8s} {run:3d}  {len(values):5d}  {min(values) * 1e12:8.3f}  {max(values) * 1e12:11.3f}")


def main(arguments):
    if arguments[:1] == ["deck"] and len(arguments) == 3:
        sys.stdout.write(make_deck(arguments[1], float(arguments[2])))
    elif arguments[:1] == ["compare"] and len(arguments) >= 4:
        compare(*arguments[1:])
    else:
        fail("usage: meas_ddj.py deck DECK DIVIDE | compare DECK COMMAND_LOG MEAS_LOG...")


if __name__ == "__main__":
    main(sys.argv[1:])
