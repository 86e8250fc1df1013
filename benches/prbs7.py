"""PRBS7 pattern of the benches."""

# x^7 + x^6 + 1, from a register of all ones
LENGTH = 7
TAPS = (7, 6)
SEED = 0b1111111
PERIOD = 2 ** LENGTH - 1


def prbs7(count):
    """The first count bits of the project's PRBS7, each 0 or 1."""
    if count < 0:
        raise ValueError(f"a pattern of {count} bits")
    register = SEED
    bits = []
    for _ in range(count):
        # feed back the two tapped stages, and shift the new bit in
        bit = ((register >> (TAPS[0] - 1)) ^ (register >> (TAPS[1] - 1))) & 1
        register = ((register << 1) | bit) & PERIOD
        bits.append(bit)
    return bits
