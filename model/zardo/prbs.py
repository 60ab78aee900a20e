# ==============================================================================
# prbs.py : PRBS7 pattern sent by the lane
# ==============================================================================
"""PRBS7 from a Fibonacci LFSR with polynomial x^7 + x^6 + 1.

Bit n of the pattern is b[n] = b[n-6] xor b[n-7]. The state holds the last
seven bits, the newest in bit 0, and every step shifts the new bit in and
sends it. From state 0x7F the pattern begins 0000 0010 0000 1100.
"""

import numpy as np

PERIOD = 127


def prbs7_period():
    return PERIOD


def prbs7(count, state=0x7F):
    """The first `count` bits from a 7-bit state, as a uint8 array of 0 and 1."""
    count = _integer(count, "count")
    state = _integer(state, "state")
    if count < 1:
        raise ValueError(f"prbs7: count must be at least 1, got {count}")
    if not 1 <= state <= 0x7F:
        raise ValueError(f"prbs7: state must be a nonzero 7-bit value, got {state:#x}")

    # One period, then repeated
    period = np.empty(PERIOD, dtype=np.uint8)
    for index in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[index] = bit
    return np.resize(period, count)


def _integer(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"prbs7: {name} must be an integer, got {value!r}")
    return int(value)
