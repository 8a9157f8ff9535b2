PERIOD = 127


def prbs7(seed, count):
    """Return count bits of PRBS7 from a nonzero 7-bit seed, b[n] = b[n-6] ^ b[n-7]."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value")

    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
