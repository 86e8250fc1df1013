"""PRBS7 pattern of the benches."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from prbs7 import PERIOD, prbs7  # noqa: E402


def test_period_is_127():
    print("three periods of PRBS7")
    bits = prbs7(3 * PERIOD)
    assert PERIOD == 127
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]

    # no shorter period divides it, 127 being prime, but check the shifts
    for shift in range(1, PERIOD):
        assert bits[shift:shift + PERIOD] != bits[:PERIOD], f"repeats after {shift} bits"


def test_64_ones_per_period():
    print("ones in one period")
    assert sum(prbs7(PERIOD)) == 64


def test_every_seven_bit_word_but_zero():
    print("each seven-bit word of a period, read cyclically")
    bits = prbs7(PERIOD + 6)
    words = {tuple(bits[start:start + 7]) for start in range(PERIOD)}
    assert len(words) == PERIOD and (0,) * 7 not in words


def test_fixed_seed():
    print("the first bits from the all-ones register")
    # x^7 + x^6 + 1 feeds back 1 ^ 1 = 0 six times, then 1 ^ 0
    assert prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert prbs7(10) == prbs7(10)
    assert prbs7(0) == []
    with pytest.raises(ValueError):
        prbs7(-1)
