"""Word window of the 4:1 serialiser

A zero-delay model: every figure is in UI, and real setup, hold and
clock-to-output delays come on top.
"""
import numpy as np

STEPS = 128                # grid points per UI, launches fall between them
UI_PS = 15.625             # 64 Gb/s
WORDS = 70                 # 280 bits, more than 2 x 127


def prbs7(count):
    """Return count bits of x^7 + x^6 + 1 from an all-ones seed."""
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def simulate(launch, start, design, register_delay=0.25):
    """Return serial bits at Y, SEL outputs and their sample grid."""
    bits = prbs7(4 * WORDS)
    words = [bits[4 * k:4 * k + 4] for k in range(WORDS)]
    total = 4 * (WORDS + 2) * STEPS
    t = np.arange(total) / STEPS

    # CK high during [0, 1) of every 2 UI
    ck = (np.floor(t) % 2 == 0)

    # divider: master open while CK low, slave open while CK high
    master = np.zeros(total, bool)
    slave = np.zeros(total, bool)
    m, s = start
    for k in range(total):
        if not ck[k]:
            m = not s
        else:
            s = m
        master[k], slave[k] = m, s
    q0, q1, ck4o = master, slave, slave

    # launch instants, a delay after each rising CK4O edge
    rising = np.flatnonzero(ck4o[1:] & ~ck4o[:-1]) + 1
    falling = np.flatnonzero(~ck4o[1:] & ck4o[:-1]) + 1
    data = np.zeros((4, total), bool)
    word = 0
    edges = [r + int(round(launch * STEPS)) for r in rising]
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else total
        if word < WORDS and edge < total:
            data[:, edge:end] = np.array(words[word])[:, None]
        word += 1

    # fix: register on the falling CK4O edge, D2 and D3 behind a latch open while CK4O is high
    if design in ("register", "register_rising"):
        held = np.zeros((4, total), bool)
        value = np.zeros(4, bool)
        delay = int(round(register_delay * STEPS))
        clock_edges = falling if design == "register" else rising
        latch_open = ck4o if design == "register" else ~ck4o
        for edge in clock_edges:
            value = data[:, edge].copy()
            held[:, edge + delay:] = value[:, None]
        late = np.zeros((2, total), bool)
        state = np.zeros(2, bool)
        for k in range(total):
            if latch_open[k]:
                state = held[2:, k]
            late[:, k] = state
        data = np.vstack([held[:2], late])

    # smaller variant: no register, D2 and D3 behind a latch open while CK4O is high
    if design == "latch_only":
        late = np.zeros((2, total), bool)
        state = np.zeros(2, bool)
        for k in range(total):
            if ck4o[k]:
                state = data[2:, k]
            late[:, k] = state
        data = np.vstack([data[:2], late])

    # first stage: SEL_A takes D0 and D2 on Q0, SEL_B takes D1 and D3 on Q1
    sel_a = np.where(q0, data[0], data[2])
    sel_b = np.where(q1, data[1], data[3])

    # retiming: LA open while CK low, LB open while CK high
    la = np.zeros(total, bool)
    lb = np.zeros(total, bool)
    a = b = False
    for k in range(total):
        if not ck[k]:
            a = sel_a[k]
        else:
            b = sel_b[k]
        la[k], lb[k] = a, b

    # final stage: CK high passes LA, CK low passes LB
    y = np.where(ck, la, lb)
    samples = y[STEPS // 2::STEPS]
    return bits, samples[8:], sel_a, sel_b, t


def errors(bits, samples):
    """Return the bit errors at the best latency, either way."""
    best = len(bits)
    span = 4 * WORDS - 40
    for shift in range(0, 16):
        ahead = np.array(bits[shift:shift + span]) != samples[:span]
        behind = np.array(bits[:span]) != samples[shift:shift + span]
        best = min(best, int(np.sum(ahead)), int(np.sum(behind)))
    return best


def margin(signal, t, closing_parity):
    """Return setup and hold margins in UI from each transition to the latch's closing edges."""
    changes = t[np.flatnonzero(signal[1:] != signal[:-1]) + 1]
    changes = changes[(changes > 8) & (changes < t[-1] - 8)]
    setup = hold = 2.0
    for time in changes:
        before = np.floor(time)
        if before % 2 != closing_parity:
            before -= 1
        if before == time:
            before -= 2
        setup = min(setup, before + 2 - time)
        hold = min(hold, time - before)
    return setup, hold


def sweep(design, starts=((False, False), (True, True), (False, True), (True, False))):
    """Sweep the launch delay over a word and print the result."""
    print(f"design: {design}")
    passing = {}
    for start in starts:
        good = []
        for index in range(4 * 64):
            launch = (index + 0.5) / 64
            bits, samples, sel_a, sel_b, t = simulate(launch, start, design)
            count = errors(bits, samples)
            setup_a, hold_a = margin(sel_a, t, 0)
            setup_b, hold_b = margin(sel_b, t, 1)
            worst = min(setup_a, hold_a, setup_b, hold_b)
            if count == 0:
                good.append((launch, worst))
        passing[start] = good
        launches = [g[0] for g in good]
        if launches:
            low, high = min(launches), max(launches)
            share = max(g[1] for g in good) / 2
            meeting = [g[0] for g in good if g[1] / 2 >= 0.2]
            row = (f"{min(meeting):.3f} to {max(meeting):.3f} UI" if meeting else "none")
            print(f"  start {int(start[0])}{int(start[1])}: error-free launch delay {low:.3f} to {high:.3f} UI "
                  f"({(high - low + 1 / 64) * UI_PS:.1f} ps wide), best retiming margin {share:.0%} of a CK period, "
                  f"delays meeting the 20 % row: {row}")
        else:
            print(f"  start {int(start[0])}{int(start[1])}: no error-free launch delay")
    return passing


def captures():
    """Print the instant at which each bit of one word is held by its retiming latch."""
    print("capture instants (UI, CK rising at even UI, LA closes at even UI, LB at odd UI)")
    print("  Q0 toggles at odd UI, Q1 and CK4O at even UI")
    print("  SEL_A passes D0 while Q0 is high, SEL_B passes D1 while Q1 is high")
    print("  with Q0 high in [1, 3) and Q1 high in [2, 4): D0 held at 2, D1 at 3, D2 at 4, D3 at 5")
    print("  a change common to all four lines must fall after 1 (old D3) and before 2 (new D0)")


def register_budget(design):
    """Sweep the register's clock-to-output delay at one launch delay."""
    print(f"design: {design}, clock-to-output delay of the register, launch 1.0 UI")
    for delay in (0.125, 0.5, 0.875, 1.25, 1.75, 2.25, 2.75):
        bits, samples, sel_a, sel_b, t = simulate(1.0, (False, False), design, delay)
        setup_a, hold_a = margin(sel_a, t, 0)
        setup_b, hold_b = margin(sel_b, t, 1)
        worst = min(setup_a, hold_a, setup_b, hold_b) / 2
        print(f"  delay {delay:.3f} UI: {errors(bits, samples)} errors, retiming margin {worst:.0%} of a CK period")


print("word window of the 4:1 serialiser, zero-delay model")
captures()
sweep("plan")
sweep("register")
register_budget("register")
register_budget("register_rising")
sweep("latch_only", starts=((False, False), (True, True)))
