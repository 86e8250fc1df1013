"""Mixer skew from glitch areas

Ideal current steering into the line pole; no transistor models.
"""
import numpy as np

# timing and levels
UI = 15.625e-12            # 64 Gb/s
PERIOD = 2 * UI            # CK at 32 GHz
SWING = 0.300              # I x RL, single-ended line swing
STEP = 2 * SWING           # one full differential step
DT = 0.005e-12
TAU_LINE = 3e-12           # line pole, RL x C
PERIODS = 8


def edge(t, width):
    """Return a smooth 0-to-1 step, 10-90 time about width."""
    return 0.5 * (1 + np.tanh(t * 2.2 / width))


def clock_share(t, width, delay, period):
    """Return mixer 1's share of the tail current for a square clock."""
    phase = np.mod(t - delay, period)
    rise = edge(phase, width) + edge(phase - period, width)
    fall = edge(phase - period / 2, width)
    return np.clip(rise - fall, 0, 1)


def sine_share(t, delay, period):
    """Return a switch pair's share for a sinusoidal clock of 300 mV."""
    vck = 0.3 * np.sin(2 * np.pi * (t - delay) / period)
    return 0.5 * (1 + np.tanh(vck / (2 * 0.02585)))


def line_filter(v, tau):
    """Apply the line's single pole."""
    if tau == 0:
        return v.copy()
    out = np.empty_like(v)
    out[0] = v[0]
    a = DT / (tau + DT)
    for k in range(1, len(v)):
        out[k] = out[k - 1] + a * (v[k] - out[k - 1])
    return out


def build(skew, level, width=6e-12, clock="square", period=PERIOD, tau=TAU_LINE, feedthrough=0.0):
    """Return t, Y and Y_N with LA = LB = level and mixer 2 late by skew."""
    t = np.arange(0, PERIODS * period, DT)
    if clock == "square":
        share1 = clock_share(t, width, 0.0, period)
        share2 = 1 - clock_share(t, width, skew, period)
    else:
        share1 = sine_share(t, 0.0, period)
        share2 = 1 - sine_share(t, skew, period)

    # steer each TAS's whole tail to one line
    on = share1 + share2
    current_y = on if level < 0 else np.zeros_like(t)
    current_yn = on if level > 0 else np.zeros_like(t)
    y = line_filter(-SWING * current_y, tau)
    yn = line_filter(-SWING * current_yn, tau)

    # add a clock feedthrough that does not follow the data, area feedthrough per edge
    if feedthrough:
        ck = clock_share(t, width, 0.0, period)
        pulse = line_filter(np.gradient(ck, DT) * feedthrough, tau)
        y = y + pulse / 2
        yn = yn - pulse / 2
    return t, y, yn


def edge_areas(t, v, period):
    """Return the signed glitch areas at the last rising and falling CK edges."""
    half = period / 2
    rising = (PERIODS - 2) * period
    falling = rising + half
    areas = []
    for centre in (rising, falling):
        window = (t >= centre - half / 2) & (t < centre + half / 2)
        rest = 0.5 * (v[np.argmin(abs(t - (centre - half / 2)))]
                      + v[np.argmin(abs(t - (centre + half / 2)))])
        areas.append(np.sum(v[window] - rest) * DT)
    return areas, rest


def report(skew, level, **build_options):
    """Print every reading of one waveform."""
    period = build_options.get("period", PERIOD)
    t, y, yn = build(skew, level, **build_options)
    diff = y - yn
    (a_rise, a_fall), rest = edge_areas(t, diff, period)
    (y_rise, y_fall), _ = edge_areas(t, y, period)
    (n_rise, n_fall), _ = edge_areas(t, yn, period)
    peak = np.max(abs(diff[t > (PERIODS - 3) * period] - rest))

    # plan: signed areas over twice the step height
    plan_diff_step = (a_rise - a_fall) / (2 * STEP)
    plan_se_step = (a_rise - a_fall) / (2 * SWING)
    plan_y = (y_rise - y_fall) / (2 * SWING)
    plan_yn = (n_rise - n_fall) / (2 * SWING)

    # proposed: differential areas over one full differential step, signed by the rest level
    proposed = (a_rise - a_fall) / (2 * rest)
    print(f"skew {skew*1e12:+.2f} ps level {level:+d} {build_options}")
    print(f"  rest Y-Y_N = {rest*1e3:+.1f} mV, glitch peak = {peak*1e3:.1f} mV")
    print(f"  areas Y-Y_N: rising = {a_rise*1e15:+.2f} mV ps, falling = {a_fall*1e15:+.2f} mV ps")
    print(f"  plan, Y-Y_N over 2 x 600 mV   = {plan_diff_step*1e12:+.3f} ps")
    print(f"  plan, Y-Y_N over 2 x 300 mV   = {plan_se_step*1e12:+.3f} ps")
    print(f"  plan, Y alone over 2 x 300 mV = {plan_y*1e12:+.3f} ps")
    print(f"  plan, Y_N alone over 2 x 300 mV = {plan_yn*1e12:+.3f} ps")
    print(f"  proposed, Y-Y_N over 2 x rest = {proposed*1e12:+.3f} ps")
    return proposed


def both_levels(skew, **build_options):
    """Average the proposed reading over both data levels."""
    high = report(skew, +1, **build_options)
    low = report(skew, -1, **build_options)
    print(f"  mean of both levels = {(high + low) / 2 * 1e12:+.3f} ps for a skew of {skew*1e12:+.2f} ps")


print("mixer skew from glitch areas")
print("ideal areas: overlap = +300 mV x skew, gap = -300 mV x skew")

# isolated edges: 6 ps edges, line pole 3 ps, CK slowed to 4 GHz
SLOW = 8 * PERIOD
print("isolated clock edges, CK at 4 GHz with the 32 GHz edge")
for skew in (0.6e-12, -0.6e-12, 0.0):
    for level in (+1, -1):
        report(skew, level, period=SLOW)
report(0.6e-12, +1, period=SLOW, width=3e-12)
report(0.6e-12, +1, period=SLOW, width=10e-12)

# full rate: glitches do not settle within half a UI on either side
print("CK at 32 GHz")
report(0.6e-12, +1, tau=0.0)
report(0.6e-12, +1)
report(0.6e-12, +1, clock="sine", tau=0.0)
report(0.6e-12, +1, clock="sine")

# clock feedthrough of 60 mV ps per edge, same sign for both data levels
print("clock feedthrough, CK at 4 GHz")
both_levels(0.6e-12, period=SLOW, feedthrough=60e-15)
