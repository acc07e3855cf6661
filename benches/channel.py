#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from spice import BenchError, crossings, fail, figure, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INTERPOSER = ROOT / "channel" / "interposer.spice"
DRAM_IO = ROOT / "channel" / "dram_io.spice"

PORT_OHM = 50.0
PULSE_DELAY = 100e-12
PULSE_EDGE = 50e-12            # raised cosine, 0-100 %, so 30 ps 10-90
PULSE_WIDTH = 125e-12           # at 50 %
RESPONSE_TAIL = 500e-12         # compared after the pulse ends
STEP_RAMP = 37.5e-12            # 0-100 %, so 30 ps 10-90
AGGRESSOR_START = 100e-12
VICTIM_START = 2.1e-9
VDDQ = 0.7

# every line end other than the two dq ports sits in 50 ohm
QUIET_ENDS = ["ag1_h", "ag1_d", "ag2_h", "ag2_d", "wt_h", "wt_d", "wc_h", "wc_d", "rt_h", "rt_d", "rc_h", "rc_d"]
LINE = "X1 dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer_line\n"


def terminations(skip=()):
    return "".join(f"Rt_{end} {end} 0 {PORT_OHM:g}\n" for end in QUIET_ENDS if end not in skip)


def write(path, title, body):
    path.write_text(f"{title}\n.include {INTERPOSER}\n{body}.end\n")
    return path


# DECKS

def ac_deck(folder):
    body = ("Vs src 0 dc 0 ac 1\n"
            f"Rs src dq_h {PORT_OHM:g}\n"
            f"Rl dq_d 0 {PORT_OHM:g}\n"
            + terminations() + LINE +
            ".save v(dq_d)\n"
            ".ac dec 60 10meg 40g\n")
    return write(folder / "ac.sp", "interposer dq line, 50 ohm ports, ac", body)


def cap_deck(folder):
    # aggressors at ac ground, far end open: the input admittance at 100 MHz is the line's capacitance
    body = ("Iin 0 dq_h dc 0 ac 1\n"
            "Rbias dq_h 0 1g\n"
            + "".join(f"Rg_{end} {end} 0 1m\n" for end in QUIET_ENDS) + LINE +
            ".save v(dq_h)\n"
            ".ac lin 1 100meg 100meg\n")
    return write(folder / "cap.sp", "interposer dq line, capacitance", body)


def pulse_points():
    shape = (1 - np.cos(np.pi * np.linspace(0, 1, 17))) / 2
    rise = PULSE_DELAY + PULSE_EDGE * np.linspace(0, 1, 17)
    fall = rise + PULSE_WIDTH
    return np.array([(0.0, 0.0)] + list(zip(rise, shape)) + list(zip(fall, 1 - shape)))


def pulse_deck(folder):
    points = " ".join(f"{time:.6g} {value:.6g}" for time, value in pulse_points())
    body = (f"Vs src 0 pwl({points})\n"
            f"Rs src dq_h {PORT_OHM:g}\n"
            f"Rl dq_d 0 {PORT_OHM:g}\n"
            + terminations() + LINE +
            ".save v(dq_d)\n"
            ".tran 0.25p 2n 0 0.25p\n")
    return write(folder / "pulse.sp", "interposer dq line, 125 ps pulse", body)


def step_deck(folder):
    # ag1 steps first; dq steps once the crosstalk has died, so both share one run
    ramp_end = AGGRESSOR_START + STEP_RAMP
    victim_end = VICTIM_START + STEP_RAMP
    body = (f"Va srca 0 pwl(0 0 {AGGRESSOR_START:g} 0 {ramp_end:g} 1)\n"
            f"Ra srca ag1_h {PORT_OHM:g}\n"
            f"Vv srcv 0 pwl(0 0 {VICTIM_START:g} 0 {victim_end:g} 1)\n"
            f"Rv srcv dq_h {PORT_OHM:g}\n"
            f"Rl dq_d 0 {PORT_OHM:g}\n"
            + terminations(skip=("ag1_h",)) + LINE +
            ".save v(dq_h) v(dq_d) v(ag1_d)\n"
            ".tran 0.5p 4n 0 0.5p\n")
    return write(folder / "step.sp", "interposer, aggressor step then victim step", body)


def dram_deck(folder):
    body = (f".include {DRAM_IO}\n"
            f"Vq vddq 0 {VDDQ:g}\n"
            f"Vd data 0 pwl(0 0 100p 0 101p {VDDQ:g} 600p {VDDQ:g} 601p 0)\n"
            f"Von on 0 {VDDQ:g}\n"
            "Voff off 0 0\n"
            f"Vmid mid 0 {VDDQ / 2:g}\n"
            "* open pad: edge\n"
            "Xopen data on pad_open vddq dram_io\n"
            "* 40 ohm load: output resistance\n"
            "Xload data on pad_load vddq dram_io\n"
            "Rload pad_load 0 40\n"
            "* disabled, pad held at vddq/2 through 1k\n"
            "Xoff data off pad_off vddq dram_io\n"
            "Rhold pad_off mid 1k\n"
            ".save v(pad_open) v(pad_load) v(pad_off)\n"
            ".tran 0.25p 1n 0 0.25p\n")
    path = folder / "dram.sp"
    path.write_text(f"dram_io output\n{body}.end\n")
    return path


# MEASUREMENTS

def simulate(deck):
    raw = deck.with_suffix(".raw")
    if raw.exists():
        raw.unlink()
    run_deck(deck, raw)
    if not raw.exists():
        raise BenchError(f"no raw file from {deck}")
    return read_raw(raw)


def run_deck(deck, raw):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "-r", raw.name, deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "aborted" in text or "Timestep too small" in text or "\nError" in text:
        raise BenchError(f"ngspice failed on {deck}: see {log}")


def s21_of(data):
    frequency = data["frequency"].real
    s21 = 2 * data["v(dq_d)"]
    if frequency.size < 100 or not np.all(np.isfinite(s21)):
        raise BenchError("ac sweep incomplete")
    return frequency, s21


def loss_db(frequency, s21, at):
    return -np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(s21)))


def pulse_spectrum(frequency):
    # 125 ps rectangle convolved with the raised-cosine edge's derivative, a half sine of the edge's length
    x = 2 * frequency * PULSE_EDGE
    near_pole = np.abs(1 - x ** 2) < 1e-9
    edge = np.where(near_pole, np.pi / 4, np.cos(np.pi * x / 2) / np.where(near_pole, 1.0, 1 - x ** 2))
    centre = PULSE_DELAY + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH) * edge * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_s21(frequency, s21, step=0.25e-12, spacing=10e6):
    # delay taken out before interpolating the log-spaced sweep onto a uniform grid
    phase = np.unwrap(np.angle(s21))
    delay = -np.polyfit(2 * np.pi * frequency[frequency > 1e9], phase[frequency > 1e9], 1)[0]
    smooth = s21 * np.exp(2j * np.pi * frequency * delay)
    count = int(round(1 / (step * spacing)))
    grid = np.arange(count // 2 + 1) * spacing
    inside = grid <= frequency[-1]
    log_grid = np.log(np.maximum(grid[inside], frequency[0]))
    magnitude = np.interp(log_grid, np.log(frequency), np.abs(smooth))
    angle = np.interp(log_grid, np.log(frequency), np.unwrap(np.angle(smooth)))
    angle[grid[inside] < frequency[0]] = 0.0
    response = np.zeros(grid.size, complex)
    response[inside] = magnitude * np.exp(1j * angle) * np.exp(-2j * np.pi * grid[inside] * delay)
    # far-end voltage = S21 / 2 times the open-circuit source voltage
    wave = np.fft.irfft(response / 2 * pulse_spectrum(grid), n=count) / step
    return np.arange(count) * step, wave


def check_transform(frequency):
    # an ideal 20 ps delay must give back half the source pulse, 20 ps late
    delay = 20e-12
    time, wave = pulse_from_s21(frequency, np.exp(-2j * np.pi * frequency * delay))
    points = pulse_points()
    expected = np.interp(time - delay, points[:, 0], points[:, 1], right=0.0) / 2
    error = np.abs(wave - expected)[time < 2e-9].max()
    if error > 0.01 * expected.max():
        raise BenchError(f"S21-to-pulse transform off by {error:.3g} V on an ideal delay")


def compare_pulse(frequency, s21, tran):
    time, wave = tran["time"].real, tran["v(dq_d)"].real
    if time[-1] < 1.99e-9:
        raise BenchError("pulse transient stopped early")
    reference_time, reference = pulse_from_s21(frequency, s21)
    expected = np.interp(time, reference_time, reference)
    stop = PULSE_DELAY + PULSE_EDGE + PULSE_WIDTH + RESPONSE_TAIL
    window = (time >= PULSE_DELAY) & (time <= stop)
    uniform = np.linspace(PULSE_DELAY, stop, 4000)
    difference = np.interp(uniform, time, wave - expected)
    peak = expected[window].max()
    if peak <= 0.05:
        raise BenchError("pulse response has no peak")
    rms = np.sqrt(np.mean(difference ** 2)) / peak * 100
    peak_error = abs(wave[window].max() - peak) / peak * 100
    return rms, peak_error


def settled(time, wave, start, stop):
    span = (time >= start) & (time <= stop)
    if not span.any():
        raise BenchError("window outside the run")
    return wave[span].mean()


def crosstalk_and_delay(tran):
    time = tran["time"].real
    if time[-1] < 3.99e-9:
        raise BenchError("step transient stopped early")
    victim_far, victim_near, aggressor_far = (tran[name].real for name in ("v(dq_d)", "v(dq_h)", "v(ag1_d)"))
    aggressor_level = settled(time, aggressor_far, 1.8e-9, 2.0e-9)
    span = (time >= AGGRESSOR_START) & (time < VICTIM_START)
    fext = np.abs(victim_far[span]).max() / aggressor_level * 100
    near_crosstalk = np.abs(victim_near[span]).max() / aggressor_level * 100

    # from the source's midpoint, where the incident wave at the near end is also at half its height
    near_final = settled(time, victim_near, 3.8e-9, 4.0e-9)
    far_final = settled(time, victim_far, 3.8e-9, 4.0e-9)
    far = crossings(time, victim_far, far_final / 2, +1, start=VICTIM_START)
    if far.size == 0:
        raise BenchError("no 50 % crossing of the victim step")
    delay = far[0] - (VICTIM_START + STEP_RAMP / 2)
    resistance = PORT_OHM * (near_final - far_final) / far_final
    return fext, near_crosstalk, delay, resistance


def capacitance(data):
    admittance = 1 / data["v(dq_h)"][0]
    return admittance.imag / (2 * np.pi * data["frequency"].real[0])


def dram_figures(tran):
    time = tran["time"].real
    if time[-1] < 0.99e-9:
        raise BenchError("dram transient stopped early")
    pad = tran["v(pad_open)"].real
    low, high = crossings(time, pad, 0.1 * VDDQ, +1), crossings(time, pad, 0.9 * VDDQ, +1)
    if low.size == 0 or high.size == 0:
        raise BenchError("dram_io pad never rose")
    edge = high[0] - low[0]
    loaded = settled(time, tran["v(pad_load)"].real, 500e-12, 590e-12)
    resistance = 40 * (VDDQ / loaded - 1)
    leak = np.abs(tran["v(pad_off)"].real - VDDQ / 2).max()
    return edge, resistance, leak


def plot(frequency, s21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    loss = 20 * np.log10(np.abs(s21))
    shown = np.arange(frequency.size) <= np.searchsorted(frequency, 20e9)
    at_4g = -loss_db(frequency, s21, 4e9)
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(frequency[shown] / 1e9, loss[shown], color="tab:blue")
    axis.plot([4], [at_4g], "o", color="tab:red")
    axis.annotate(f"{at_4g:.2f} dB at 4 GHz", (4, at_4g), xytext=(10, -18), textcoords="offset points", color="tab:red")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S21| (dB)")
    axis.set_title("3 mm interposer dq line, pads excluded, 50 ohm ports")
    axis.set_xlim(0, 20)
    axis.set_ylim(-3, 0)
    axis.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="write the loss plot here and stop")
    args = parser.parse_args()

    if args.plot:
        folder = ROOT / "build" / "dev" / "channel" / "plot"
        folder.mkdir(parents=True, exist_ok=True)
        plot(*s21_of(simulate(ac_deck(folder))), args.plot)
        return

    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR unset: run under signoff, or give --plot")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    frequency, s21 = s21_of(simulate(ac_deck(folder)))
    figure("il_4ghz_db", loss_db(frequency, s21, 4e9), 5)

    check_transform(frequency)

    rms, peak = compare_pulse(frequency, s21, simulate(pulse_deck(folder)))
    figure("pulse_rms_err_pct", rms, 3)
    figure("pulse_peak_err_pct", peak, 3)

    fext, near_crosstalk, delay, resistance = crosstalk_and_delay(simulate(step_deck(folder)))
    figure("fext_pct", fext, 3)
    figure("next_pct", near_crosstalk, 3)
    figure("delay_ps", delay * 1e12, 4)
    figure("rdc_ohm", resistance, 4)
    figure("cap_ff", capacitance(simulate(cap_deck(folder))) * 1e15, 4)

    edge, output, leak = dram_figures(simulate(dram_deck(folder)))
    figure("dram_edge_ps", edge * 1e12, 3)
    figure("dram_rout_ohm", output, 4)
    figure("dram_hiz_uv", leak * 1e6, 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        fail(error)
