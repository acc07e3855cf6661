import numpy as np


def prbs7(seed, count):
    """x^7 + x^6 + 1, Fibonacci form: the oldest state bit is sent, the new bit is s6 ^ s5."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed of 0 locks up")
    bits = []
    for _ in range(count):
        out = (state >> 6) & 1
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(out)
    return np.array(bits, dtype=int)


def words_to_bits(words):
    """Bit 0 of each word is sent first."""
    return np.array([(word >> bit) & 1 for word in words for bit in range(16)], dtype=int)


def bits_to_words(bits):
    bits = np.asarray(bits, dtype=int)
    if len(bits) % 16:
        raise ValueError("bits do not fill whole words")
    return [int(sum(int(bit) << index for index, bit in enumerate(bits[start:start + 16]))) for start in range(0, len(bits), 16)]


def aggressor(victim):
    """Both neighbours switch with every victim edge: with it where the mask is 0 (the edge comes early),
    against it where the mask is 1 (late). The mask flips inside each run of ones, 32 times in a
    PRBS7 period, so the combined pattern still repeats every 127 UI."""
    victim = np.asarray(victim, dtype=int)
    mask = np.zeros_like(victim)
    for index in range(1, len(victim)):
        flip = victim[index] == 1 and victim[index - 1] == 1
        mask[index] = mask[index - 1] ^ int(flip)
    return victim ^ mask
