# knit_ser4 word timing in UI, with the register of spec.rst
#
# SEL_A passes D0 on [4k, 4k+2) and D2 on [4k+2, 4k+4); SEL_B passes D1 on
# [4k+1, 4k+3) and D3 on [4k+3, 4k+5). LA closes at odd UI, LB at even UI.
# CK4O falls at 4k+3; the register's D0..D3 move x UI later; the half-word
# latches pass D2, D3 from CK4O rising (4k+1) on, y UI after that edge.
# Selector delays are taken equal for the data and clock paths and cancel.
import math

def words_and_margin(x, y, periods=12):
    events = {"A": [], "B": []}             # (time, word index) of each selector output change
    capture = []
    for k in range(1, periods):
        t0 = 4 * k
        # SEL_A: D0 of word k-1 selected at t0, line valid from (t0 - 1) + x
        events["A"].append((max(t0, t0 - 1 + x), ("D0", k - 1)))
        # SEL_A: D2 selected at t0 + 2, half-word latch output valid from (t0 + 1) + y
        events["A"].append((max(t0 + 2, t0 + 1 + y), ("D2", k - 1)))
        events["B"].append((max(t0 + 1, t0 - 1 + x), ("D1", k - 1)))
        events["B"].append((max(t0 + 3, t0 + 1 + y), ("D3", k - 1)))
    margins = []
    for name, closes in (("A", [4 * k + 1 for k in range(2, periods - 1)] + [4 * k + 3 for k in range(2, periods - 1)]),
                         ("B", [4 * k + 2 for k in range(2, periods - 1)] + [4 * k + 4 for k in range(2, periods - 1)])):
        ev = sorted(events[name])
        for c in sorted(closes):
            before = [e for e in ev if e[0] <= c]
            after = [e for e in ev if e[0] > c]
            if not before or not after:
                continue
            capture.append((c, before[-1][1]))
            margins.append(min(c - before[-1][0], after[0][0] - c))
    order = [w for _, w in sorted(capture)]
    ok = all(order[i][0] == ("D0", "D1", "D2", "D3")[i % 4] for i in range(len(order))) if order and order[0][0] == "D0" else None
    return min(margins) / 2.0 * 100, order[:8], ok

UI_PS = 1000 / 64
print("register delay x and half-word latch delay y (UI), least retiming margin (% of CK period, row: >= 20)")
for ps in (8, 12, 15.6, 18, 20, 26):
    x = y = ps / UI_PS
    m, order, ok = words_and_margin(x, y)
    print(f"x = y = {ps:5.1f} ps = {x:.2f} UI: margin {m:5.1f} %  order {' '.join(f'{d}({w})' for d, w in order[:4])}")
