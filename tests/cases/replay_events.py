#!/usr/bin/env python3
import sys

UI_FS = 125_000
SEED = 0x5A
LEAD = 7            # samples ahead of the first data bit
DATA_BITS = 127
POSTAMBLE = 8
CYCLES = 36         # rck0 cycles a burst
SLIP = LEAD
FIRST = 0
WORDS = 7
FLIPS = ({20, 77, 120}, {100})    # data bits inverted in each burst; bit 120 is never compared


def prbs7(seed, count):
    # seed[6] first, then each bit is the XOR of the bits seven and six places before it
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def burst_samples(flips):
    data = prbs7(SEED, DATA_BITS)
    for n in flips:
        data[n] ^= 1
    preamble = [n & 1 for n in range(LEAD)]
    postamble = [n & 1 for n in range(POSTAMBLE)]
    samples = preamble + data + postamble
    return samples + [0] * (4 * CYCLES - len(samples))


def burst_events(start_fs, samples, burst):
    changes = {}

    def change(time_fs, signal, value):
        changes.setdefault(time_fs, []).append((signal, value))

    release = start_fs + 1_000_000
    change(release, "rst", 1)
    first_rise = release + 800_000 + 137 * (burst + 1)
    for n, sample in enumerate(samples):
        # small deterministic edge and latch spread, in femtoseconds
        rise = first_rise + n * UI_FS + ((n * 37) % 11 - 5) * 100
        change(rise, ("rck", n % 4), 1)
        change(rise + 2 * UI_FS, ("rck", n % 4), 0)
        change(rise + 55_000 + (n * 7 % 11) * 1_000 + 3, ("q", n % 4), sample)
    end = max(changes) + 1_000_000
    change(end, "rst", 0)
    return changes, end


def events():
    state = {"rst": 0, **{("q", k): 0 for k in range(4)}, **{("rck", k): 0 for k in range(4)}}

    def line(time_fs):
        q = "".join(str(state[("q", k)]) for k in (3, 2, 1, 0))
        rck = "".join(str(state[("rck", k)]) for k in (3, 2, 1, 0))
        return f"{time_fs} {q} {rck} {state['rst']}"

    lines = [
        "# written by tests/cases/replay_events.py",
        f"# two read bursts, seed {SEED:02x}, slip {SLIP}, first {FIRST}, words {WORDS}",
        line(0),
    ]
    start = 0
    for burst, flips in enumerate(FLIPS):
        changes, start = burst_events(start, burst_samples(flips), burst)
        for time_fs in sorted(changes):
            before = dict(state)
            for signal, value in changes[time_fs]:
                state[signal] = value
            if state != before:
                lines.append(line(time_fs))
    return lines


def expected():
    lines = []
    errors = 0
    for flips in FLIPS:
        samples = burst_samples(flips)
        delivered = (CYCLES - 1 - 10) // 4 + 1
        for k in range(delivered):
            window = samples[16 * k + SLIP:16 * k + SLIP + 16]
            lines.append(f"word {k} {sum(b << i for i, b in enumerate(window)):04x}")
        errors += sum(1 for n in flips if 16 * FIRST <= n < 16 * (FIRST + WORDS))
    lines.append(f"rd_errors = {errors}")
    lines.append(f"rd_bits = {len(FLIPS) * WORDS * 16}")
    return lines


def words(seed, count):
    bits = prbs7(seed, 16 * count)
    return [f"{sum(b << i for i, b in enumerate(bits[16 * k:16 * k + 16])):04x}" for k in range(count)]


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "events":
        print("\n".join(events()))
    elif len(sys.argv) == 2 and sys.argv[1] == "expected":
        print("\n".join(expected()))
    elif len(sys.argv) == 4 and sys.argv[1] == "words":
        print("\n".join(words(int(sys.argv[2], 16), int(sys.argv[3]))))
    else:
        sys.exit("usage: replay_events.py events | expected | words <seed hex> <count>")
