#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path


Q = 7.03                      # a side, BER 1e-12
UI = 125e-12
RJ_TERMS = ("tx_rj", "strobe_rj", "other_rj")


class BudgetError(ValueError):
    pass


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BudgetError(f"{path}:{number}: unparsed line: {line}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            values[fields[0]] = fields[1]
    return values


def read_margin(path):
    """Bursts (start of the first data bit at the DRAM, seed, words) and samples (dq, slicer, time,
    decision, left, right), times in ps as the model writes them."""
    bursts, samples = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if fields[0] == "burst" and len(fields) == 4:
                bursts.append((float(fields[1]) * 1e-12, int(fields[2], 16), int(fields[3])))
            elif fields[0] == "sample" and len(fields) == 7:
                samples.append((int(fields[1]), int(fields[2]), float(fields[3]) * 1e-12, int(fields[4]),
                                float(fields[5]) * 1e-12, float(fields[6]) * 1e-12))
            else:
                raise ValueError(line)
        except ValueError:
            raise BudgetError(f"{path}:{number}: unparsed line: {line}") from None
    if len(bursts) != 1:
        raise BudgetError(f"{path}: {len(bursts)} bursts where one was expected")
    if not samples:
        raise BudgetError(f"{path}: no samples")
    return bursts[0], samples


def prbs7(seed, count):
    state, bits = seed & 0x7F, []
    if state == 0:
        raise BudgetError("a PRBS7 seed of 0 locks up")
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def deterministic(burst, samples, channel_delay):
    """The smallest distance, over every data bit sampled, from the sampling instant back and forward
    to the nearest instant that decides otherwise. A sample that decides wrong counts as an error."""
    start, seed, words = burst
    left, right, errors, compared = [], [], 0, 0
    bits = {}
    for dq, slicer, time, decision, early, late in samples:
        index = math.floor((time - start - channel_delay) / UI)
        if not 0 <= index < 16 * words:
            continue
        if dq not in bits:
            bits[dq] = prbs7(seed ^ dq, 16 * words)
        compared += 1
        if decision != bits[dq][index]:
            errors += 1
            continue
        left.append((early, dq, slicer, index))
        right.append((late, dq, slicer, index))
    if compared == 0:
        raise BudgetError("no sample fell on a data bit of the burst")
    if errors:
        return {"left": 0.0, "right": 0.0, "errors": errors, "compared": compared, "left_at": None, "right_at": None,
                "centre": {}}
    worst_left, worst_right = min(left), min(right)
    return {"left": worst_left[0], "right": worst_right[0], "errors": 0, "compared": compared,
            "left_at": worst_left[1:], "right_at": worst_right[1:], "centre": centres(left, right)}


def centres(left, right):
    """Each DQ's sampling point against its own window's centre: half its worst right distance less
    its worst left one, positive when the DQ samples early of its centre."""
    early, late = {}, {}
    for distance, dq, _, _ in left:
        early[dq] = min(distance, early.get(dq, distance))
    for distance, dq, _, _ in right:
        late[dq] = min(distance, late.get(dq, distance))
    return {dq: (late[dq] - early[dq]) / 2 for dq in sorted(early)}


def random_jitter(params):
    missing = [name for name in RJ_TERMS if name not in params]
    if missing:
        raise BudgetError("random jitter terms missing from the parameters: " + ", ".join(missing))
    parts = {name: float(params[name]) for name in RJ_TERMS}
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def apertures(params):
    """The slicers' sampling instants after rck for a rising and a falling data edge. The model decides each
    edge at its own, so the left and right distances in the margin file already use them."""
    found = []
    for name in ("slicer_aperture_rise", "slicer_aperture_fall"):
        if name not in params:
            raise BudgetError(f"{name} missing from the parameters")
        try:
            found.append(float(params[name]))
        except (TypeError, ValueError):
            raise BudgetError(f"{name} is not a number: {params[name]}") from None
    return tuple(found)


def supply_term(supply):
    """The supply noise's bounded term a side, and the drift's shift, from the measured sensitivity."""
    needed = ("sensitivity", "noise", "drift")
    missing = [name for name in needed if name not in supply]
    if missing:
        raise BudgetError("supply terms missing: " + ", ".join(missing))
    values = {name: float(supply[name]) for name in needed}
    if any(value < 0 or not math.isfinite(value) for value in values.values()):
        raise BudgetError(f"supply terms must be finite and not negative: {values}")
    return {**values, "psij": values["sensitivity"] * values["noise"]}


def code_step(params, code):
    """rck0's delay a code at the given code, from the measured codes on either side of it."""
    try:
        count = int(params["strobe_codes"])
        codes = [int(params[f"strobe_code_{m}"]) for m in range(count)]
        delays = [float(params[f"strobe_delay_0_{m}"]) for m in range(count)]
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"strobe delay codes missing or garbled in the parameters: {error}") from None
    if count < 2 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise BudgetError(f"strobe codes {codes} are not two or more rising codes")
    if not codes[0] <= code <= codes[-1]:
        raise BudgetError(f"code {code} lies outside the measured codes {codes[0]} to {codes[-1]}")
    m = max(index for index in range(count - 1) if codes[index] <= code)
    step = (delays[m + 1] - delays[m]) / (codes[m + 1] - codes[m])
    if not step > 0:
        raise BudgetError(f"the delay does not rise between codes {codes[m]} and {codes[m + 1]}")
    return step


def budget(margin_path, params, supply=None, tracking=None):
    """Without supply, the margin carries no supply term and says so; the margin rows take it with one.
    With tracking (its guard in codes and the trained delay code), the drift's shift is also taken as
    tracking leaves it."""
    burst, samples = read_margin(margin_path)
    if "channel_read_delay" not in params:
        raise BudgetError("channel_read_delay missing from the parameters")
    rise, fall = apertures(params)
    found = deterministic(burst, samples, float(params["channel_read_delay"]))
    sigma, parts = random_jitter(params)
    term = supply_term(supply) if supply is not None else None
    psij = term["psij"] if term else 0.0
    left = found["left"] - Q * sigma - psij
    right = found["right"] - Q * sigma - psij
    result = {"left_deterministic": found["left"], "right_deterministic": found["right"],
              "left_at": found["left_at"], "right_at": found["right_at"],
              "errors": found["errors"], "compared": found["compared"], "aperture_rise": rise, "aperture_fall": fall,
              "sigma_rj": sigma, "rj_parts": parts, "q": Q, "supply": term,
              "margin_left": left, "margin_right": right, "margin_ui": 2 * min(left, right) / UI,
              "centre": found["centre"], "deskew_err": max((abs(value) for value in found["centre"].values()), default=None)}
    if term:
        # the drift moves the sampling instant one way, and either way is possible
        result["margin_drift_ui"] = 2 * (min(left, right) - term["drift"]) / UI
        if tracking is not None:
            # Tracking moves DLY only when a probe W / 2 - g codes from it fails, and then a code at a
            # time until it passes, so the sampling point rests up to g + 1 codes from where training put it.
            step = code_step(params, tracking["code"])
            left_over = min(term["drift"], (tracking["guard"] + 1) * step)
            result["tracking"] = {"guard": tracking["guard"], "step": step, "left_over": left_over}
            result["margin_track_ui"] = 2 * (min(left, right) - left_over) / UI
    return result


def report(result):
    lines = [f"samples compared: {result['compared']}, wrong decisions: {result['errors']}",
             f"slicer aperture, rising / falling data edge: {result['aperture_rise'] * 1e12:.2f} / "
             f"{result['aperture_fall'] * 1e12:.2f} ps, each edge of the window at its own",
             f"left, deterministic: {result['left_deterministic'] * 1e12:.2f} ps (dq, slicer, bit: {result['left_at']})",
             f"right, deterministic: {result['right_deterministic'] * 1e12:.2f} ps (dq, slicer, bit: {result['right_at']})"]
    lines += [f"{name}: {value * 1e12:.3f} ps" for name, value in result["rj_parts"].items()]
    lines.append(f"sigma_rj: {result['sigma_rj'] * 1e12:.3f} ps, Q {result['q']:.2f}, Q x sigma_rj {result['q'] * result['sigma_rj'] * 1e12:.2f} ps")
    term = result["supply"]
    if term:
        lines.append(f"supply: {term['sensitivity'] * 1e9:.3f} ps/mV x {term['noise'] * 1e3:.1f} mV stated noise = "
                     f"{term['psij'] * 1e12:.2f} ps a side, bounded")
    else:
        lines.append("supply: no supply term in this run")
    if result["centre"]:
        worst = max(result["centre"], key=lambda dq: abs(result["centre"][dq]))
        lines.append(f"sampling point from its own window centre: largest {result['deskew_err'] * 1e12:.2f} ps (dq {worst}, "
                     f"{'early' if result['centre'][worst] > 0 else 'late'}), by dq: "
                     + " ".join(f"{value * 1e12:+.1f}" for value in result["centre"].values()) + " ps")
    lines += [f"left: {result['margin_left'] * 1e12:.2f} ps, right: {result['margin_right'] * 1e12:.2f} ps",
              f"margin: {result['margin_ui']:.3f} UI"]
    if term:
        lines.append(f"drift after training: {term['drift'] * 1e12:.2f} ps, margin after drift: {result['margin_drift_ui']:.3f} UI")
        if "tracking" in result:
            track = result["tracking"]
            lines.append(f"with tracking (guard {track['guard']} codes, {track['step'] * 1e12:.2f} ps a code): "
                         f"{track['left_over'] * 1e12:.2f} ps of the drift left, margin {result['margin_track_ui']:.3f} UI")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("margin", help="the model's margin file")
    parser.add_argument("params", help="the parameter file of the same run")
    args = parser.parse_args()
    try:
        print(report(budget(args.margin, read_params(args.params))))
    except (BudgetError, OSError) as error:
        sys.stderr.write(f"budget: {error}\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
