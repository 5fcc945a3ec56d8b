"""PRBS bit sequences and their packing into 32-bit lane words."""

WORD_BITS = 32


# Fibonacci LFSR, s[n] = s[n-tap] xor s[n-order], all-ones seed s[0..order-1] sent first
def lfsr_bits(order, tap, count):
    register = [1] * order
    bits = []
    for _ in range(count):
        bits.append(register[0])
        register = register[1:] + [register[order - tap] ^ register[0]]
    return bits


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1."""
    return lfsr_bits(7, 6, count)


def prbs9(count):
    """PRBS9, x^9 + x^5 + 1."""
    return lfsr_bits(9, 5, count)


def words(bits, count):
    """Pack bits into count words, bit i of word w being bits[32 w + i]."""
    needed = WORD_BITS * count
    if len(bits) < needed:
        raise ValueError(f"{count} words need {needed} bits, got {len(bits)}")
    packed = []
    for w in range(count):
        chunk = bits[WORD_BITS * w:WORD_BITS * (w + 1)]
        packed.append(sum(bit << i for i, bit in enumerate(chunk)))
    return packed
