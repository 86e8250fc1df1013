# Mixer skew from glitch areas, on synthetic SEL_F waveforms with a known skew
#
# Mixer 1 passes LA while CK is high, mixer 2 passes LB while CK is low.
# Each mixer steers I into the output when on; Y - Y_N = RL * (i1 * dA + i2 * dB),
# dA, dB = +1 or -1 (LA, LB level). A first-order line pole and a clock
# feedthrough that differs between the edges but not with the data are added.
import numpy as np

RL, I = 100.0, 3e-3                     # 300 mV single-ended, 600 mV step
TCK = 250e-12                            # CK at 4 GHz
TR = 8e-12                               # mixer switching time, 32 GHz class edges
TAU = 3e-12                              # line pole
DT = 0.01e-12

def waveform(skew, level, feed_rise=40e-3, feed_fall=-25e-3):
    t = np.arange(0, 3 * TCK, DT)
    ck = np.zeros_like(t)
    for k in range(3):
        r, f = k * TCK + 0.25 * TCK, k * TCK + 0.75 * TCK
        ck += 0.5 * (np.tanh((t - r) / (TR / 4)) - np.tanh((t - f) / (TR / 4)))
    ck2 = np.interp(t - skew, t, ck)     # mixer 2 sees CK delayed by skew
    i1 = I * ck                          # mixer 1 on while CK high
    i2 = I * (1 - ck2)                   # mixer 2 on while CK low, late by skew
    v = RL * (i1 + i2) * level
    # clock feedthrough that does not follow the data
    for k in range(3):
        for edge, amp in ((0.25, feed_rise), (0.75, feed_fall)):
            te = k * TCK + edge * TCK
            v += amp * np.exp(-((t - te) / 3e-12) ** 2)
    # line pole
    y = np.zeros_like(v); a = DT / TAU
    for n in range(1, len(v)):
        y[n] = y[n - 1] + a * (v[n] - y[n - 1])
    return t, y

def areas(t, y, rest):
    # half CK period around the rising and the falling edge of the middle period
    r, f = TCK + 0.25 * TCK, TCK + 0.75 * TCK
    mr = (t > r - TCK / 4) & (t < r + TCK / 4)
    mf = (t > f - TCK / 4) & (t < f + TCK / 4)
    return np.sum(y[mr] - rest) * DT, np.sum(y[mf] - rest) * DT

def rest_level(t, y):
    # resting level read mid-way between the edges, where the glitches have settled
    m = (t > TCK + 0.45 * TCK) & (t < TCK + 0.55 * TCK)
    return np.mean(y[m])

print("skew_in  signed_rest  600mV_step  (figure in ps; row: at most 0.4 ps)")
for skew in (0.6e-12, -0.6e-12, 1.0e-12):
    res = {}
    for level in (+1, -1):
        t, y = waveform(skew, level)
        rest = rest_level(t, y)
        ar, af = areas(t, y, rest)
        res[level] = (ar, af, rest)
    signed = np.mean([(res[l][0] - res[l][1]) / (2 * res[l][2]) for l in (+1, -1)])
    magnitude = np.mean([(res[l][0] - res[l][1]) / 0.6 for l in (+1, -1)])
    print(f"{skew*1e12:+.2f} ps  {signed*1e12:+.3f}       {magnitude*1e12:+.3f}")
    for l in (+1, -1):
        print(f"    level {l:+d}: rest {res[l][2]*1e3:+.1f} mV, rising {res[l][0]*1e15:+.1f} mV ps, falling {res[l][1]*1e15:+.1f} mV ps")
