# ---------------------------------------------------------------------------
# prbs.py  PRBS7 generator, x^7 + x^6 + 1
# ---------------------------------------------------------------------------
PERIOD = 127
ONES = 64


def prbs7(count, seed=0x7F):
    """`count` bits of PRBS7 as a list of 0 and 1.

    Every bit obeys b[n] = b[n-7] ^ b[n-6], so a self-synchronising checker
    locks after seven bits. The seed holds the seven bits before the first
    output, b[-1] in its least significant bit.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be an integer in 1..127, not {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def self_check(seed=0x7F):
    """Raise unless the sequence from `seed` repeats every 127 bits with 64 ones."""
    bits = prbs7(2 * PERIOD, seed)
    first = bits[:PERIOD]
    if bits[PERIOD:] != first:
        raise AssertionError("PRBS7 does not repeat after 127 bits")
    for shift in range(1, PERIOD):
        if first[shift:] + first[:shift] == first:
            raise AssertionError(f"PRBS7 repeats after {shift} bits")
    if sum(first) != ONES:
        raise AssertionError(f"PRBS7 period holds {sum(first)} ones, not {ONES}")
    return True


if __name__ == "__main__":
    self_check()
    print("PRBS7 period 127, 64 ones")
