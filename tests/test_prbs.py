import pytest

from voltlaunch.prbs import prbs7, prbs9, words

PRBS7_FIRST = "11111110000001000001100001010001"
PRBS9_FIRST = "11111111100000111101111100010111"


# Power series of numerator / denominator over GF(2), polynomials as integers (bit k = x^k)
def series_quotient(numerator, denominator, count):
    assert denominator & 1
    remainder = numerator
    bits = []
    for k in range(count):
        bit = (remainder >> k) & 1
        bits.append(bit)
        if bit:
            remainder ^= denominator << k
    return bits


# Sequence of the recurrence s[n] = s[n-tap] + s[n-order] from order leading ones
def division_reference(order, tap, count):
    denominator = 1 | (1 << tap) | (1 << order)
    seed = (1 << order) - 1
    numerator = 0
    for k in range(order):
        for j in range(order - k):
            if (denominator >> k) & 1 and (seed >> j) & 1:
                numerator ^= 1 << (k + j)
    return series_quotient(numerator, denominator, count)


def least_period(bits, length):
    for period in range(1, length + 1):
        if all(bits[n] == bits[n + period] for n in range(length)):
            return period
    return None


@pytest.mark.parametrize("generator, period", [(prbs7, 127), (prbs9, 511)])
def test_period(generator, period):
    bits = generator(3 * period)
    assert least_period(bits, period) == period
    assert sum(bits[:period]) == (period + 1) // 2


def test_prbs7_first_bits():
    assert "".join(map(str, prbs7(32))) == PRBS7_FIRST
    assert prbs7(300) == division_reference(7, 6, 300)


def test_prbs9_first_bits():
    assert "".join(map(str, prbs9(32))) == PRBS9_FIRST
    assert prbs9(1100) == division_reference(9, 5, 1100)


def test_division_reference_detects_wrong_tap():
    assert prbs7(300) != division_reference(7, 1, 300)


def test_word_packing_order():
    for position in (0, 1, 15, 16, 31, 32, 63):
        bits = [0] * 64
        bits[position] = 1
        expected = [0, 0]
        expected[position // 32] = 1 << (position % 32)
        assert words(bits, 2) == expected


def test_words_of_prbs7():
    assert words(prbs7(64), 2) == [0x8A18207F, 0x5F2B9A27]


def test_words_needs_enough_bits():
    with pytest.raises(ValueError):
        words(prbs7(63), 2)
