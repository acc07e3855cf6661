import os
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
RUN = os.path.abspath(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
DLINE = os.path.join(ROOT, "cells", "rx", "dline.spice")

PS = 1e-12
HALF = 125 * PS          # strobe half period, 4 GHz
SWING = 0.45             # each leg, peak to peak, the low end of the channel's range
EDGE = 30 * PS           # 0-100 % ramp of each leg
RSRC = 40                # DRAM driver
TSTEP = 1 * PS
CODES = 192

# sweep schedule margins
AFTER_RCK90 = 20 * PS    # rck90 settled before reset
RESET_WIDTH = 50 * PS
CODE_SETTLE = 60 * PS    # code lines and selects settled before the next rise
RESET_CLEAR = 80 * PS    # reset released before the next edge reaches div2


def fail(message):
    sys.stderr.write("dline bench: " + message + "\n")
    sys.exit(1)


def read_raw(path):
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        fail("no binary data in " + path)
    head = data[:head_end].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for row in head[i + 1:i + 1 + nvar]:
                names.append(row.split()[1].lower())
    values = np.frombuffer(data[head_end + 8:], dtype=np.float64)
    if nvar is None or npts is None or values.size < nvar * npts:
        fail("short raw file " + path)
    values = values[:nvar * npts].reshape(npts, nvar)
    return {n: values[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising):
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def first_after(times, t0, t1=None):
    sel = times[times > t0]
    if t1 is not None:
        sel = sel[sel < t1]
    if sel.size == 0:
        return None
    return sel[0]


def leg_pwl(edges, tstop, positive):
    """edges: list of (time of crossing, rising) for rdqs_t."""
    low, high = VDD / 2 - SWING / 2, VDD / 2 + SWING / 2
    if not positive:
        low, high = high, low
    points = [(0.0, low)]
    for tc, rising in edges:
        a, b = (low, high) if rising else (high, low)
        points += [(tc - EDGE / 2, a), (tc + EDGE / 2, b)]
    points.append((tstop, points[-1][1]))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def level_pwl(changes, start, tstop, ramp=20 * PS):
    points = [(0.0, start)]
    level = start
    for tc, new in changes:
        if new != level:
            points += [(tc, level), (tc + ramp, new)]
            level = new
    points.append((tstop, level))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(name, edges, codes, resets, tstop, save_taps):
    """codes: list of (time, code) after code 0 at t=0; resets: list of (time, level)."""
    lines = [f"dline bench, {name}", ".param kwire=1", f".include {HEADER}",
             f".include {NETLIST}", f".include {DLINE}", "",
             "* SUPPLY, ramped so that the run starts from rest",
             "vdd vdd 0 pwl(0 0 20p {vdd})", "",
             "* STROBE, differential through the DRAM's 40 ohm, parked t low and c high",
             f"vrt srct 0 pwl({leg_pwl(edges, tstop, True)})",
             f"rrt srct inp {RSRC}",
             f"vrc srcc 0 pwl({leg_pwl(edges, tstop, False)})",
             f"rrc srcc inn {RSRC}", "",
             "* CONTROLS, static CMOS levels through 100 ohm",
             "ven srcen 0 {vdd}", "ren srcen en 100",
             f"vrst srcrst 0 pwl({level_pwl(resets, VDD, tstop)})", "rrst srcrst rst 100"]
    for bit in range(8):
        changes = [(t, VDD * ((c >> bit) & 1)) for t, c in codes]
        lines += [f"vcode{bit} srccode{bit} 0 pwl({level_pwl(changes, 0.0, tstop)})",
                  f"rcode{bit} srccode{bit} code{bit} 100"]
    lines += ["", "* STROBE PATH",
              "xamp inp inn en sout soutb vdd 0 strobe_amp",
              "xdl sout code0 code1 code2 code3 code4 code5 code6 code7 dout doutb vdd 0 dline",
              "* outb's load: dline's input stage",
              "xtwin soutb twin_out twin_tap vdd 0 dl_buf",
              "xdiv dout doutb rst rck0 rck90 rck180 rck270 vdd 0 div2", "",
              "* SLICER CLOCK LOADS: StrongARM clock gate 3 fF, capture flop 1 fF",
              "crck0 rck0 0 4f", "crck90 rck90 0 4f", "crck180 rck180 0 4f", "crck270 rck270 0 4f", ""]
    save = ["v(inp)", "v(inn)", "v(sout)", "v(soutb)", "v(dout)", "v(doutb)",
            "v(rck0)", "v(rck90)", "v(rck180)", "v(rck270)"]
    if save_taps:
        save += [f"v(xdl.s{k})" for k in range(25)]
    lines += [".save " + " ".join(save), f".tran {TSTEP:.6g} {tstop:.6g} uic", ".end"]
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    raw = os.path.join(RUN, name + ".raw")
    log = os.path.join(RUN, name + ".log")
    for p in (raw, log):
        if os.path.exists(p):
            os.remove(p)
    proc = subprocess.run(["ngspice", "-b", path, "-r", raw, "-o", log],
                          cwd=RUN, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    if proc.returncode != 0 or "aborted" in text or not os.path.exists(raw):
        fail(f"{name}: ngspice failed, see {log}")
    w = read_raw(raw)
    if w["time"][-1] < tstop * 0.999:
        fail(f"{name}: stopped at {w['time'][-1]:.4g} s of {tstop:.4g} s")
    return w


def strobe_in(w):
    t = w["time"]
    d = w["v(inp)"] - w["v(inn)"]
    return crossings(t, d, 0.0, True), crossings(t, d, 0.0, False)


def rises(w, net):
    return crossings(w["time"], w[f"v({net})"], VDD / 2, True)


# ---------------- CALIBRATION: code 0 then code 191, eight strobe cycles each
CYCLES = 8
T0 = 300 * PS
edges, codes, resets = [], [], [(200 * PS, 0.0)]
for i in range(CYCLES):
    edges += [(T0 + 2 * i * HALF, True), (T0 + (2 * i + 1) * HALF, False)]
PARK = T0 + 2 * CYCLES * HALF + 900 * PS
resets += [(PARK, VDD), (PARK + RESET_WIDTH + 20 * PS, 0.0)]
codes += [(PARK + 10 * PS, CODES - 1)]
T1 = PARK + 200 * PS
for i in range(CYCLES):
    edges += [(T1 + 2 * i * HALF, True), (T1 + (2 * i + 1) * HALF, False)]
TSTOP = T1 + 2 * CYCLES * HALF + 900 * PS
w = deck("calibrate", edges, codes, resets, TSTOP, True)

in_r, in_f = strobe_in(w)
if in_r.size != 2 * CYCLES or in_f.size != 2 * CYCLES:
    fail("calibrate: strobe input crossings missing")
rck = {k: rises(w, f"rck{k}") for k in (0, 90, 180, 270)}
out_r = crossings(w["time"], w["v(sout)"], VDD / 2, True)
out_f = crossings(w["time"], w["v(sout)"], VDD / 2, False)

figures = {}
phase_err = 0.0
duty_err = 0.0
first_edge = 0.0
for part in (0, 1):
    r = in_r[part * CYCLES:(part + 1) * CYCLES]
    f = in_f[part * CYCLES:(part + 1) * CYCLES]
    # first cycle: each rck against the strobe edge that starts it
    firsts = {}
    for k, edge in ((0, r[0]), (90, f[0]), (180, r[1]), (270, f[1])):
        t = first_after(rck[k], edge, edge + 1500 * PS)
        if t is None:
            fail(f"calibrate: rck{k} missing after strobe edge at {edge:.4g}")
        firsts[k] = t - edge
    if part == 0:
        figures["delay0_ps"] = firsts[0] / PS
        for k in (90, 180, 270):
            figures[f"delay0_rck{k}_ps"] = firsts[k] / PS
    # steady state from the second cycle on: rck rises in order 0, 90, 180, 270, 125 ps apart
    seq = []
    for k in (0, 90, 180, 270):
        for t in rck[k][(rck[k] > r[0]) & (rck[k] < r[-1] + 1500 * PS)]:
            seq.append((t, k))
    seq.sort()
    order = [k for _, k in seq]
    times = np.array([t for t, _ in seq])
    if len(seq) != 2 * CYCLES or order != [0, 90, 180, 270] * (CYCLES // 2):
        fail(f"calibrate: rck order or count wrong in part {part}")
    gaps = np.diff(times[4:]) - HALF
    phase_err = max(phase_err, float(np.max(np.abs(gaps))) / PS)
    # strobe_amp duty: high time against half the period, steady cycles
    highs = []
    for tr in r[2:]:
        a = first_after(out_r, tr, tr + HALF)
        b = first_after(out_f, tr + HALF, tr + 2 * HALF)
        if a is None or b is None:
            fail("calibrate: strobe_amp output crossing missing")
        highs.append(b - a)
    duty_err = max(duty_err, abs(float(np.mean(highs)) - HALF) / PS)
    d_first = first_after(out_r, r[0], r[0] + HALF) - r[0]
    d_later = np.mean([first_after(out_r, x, x + HALF) - x for x in r[2:]])
    first_edge = max(first_edge, abs(d_first - d_later) / PS)

# tap arrival after the first rise of part 0, for the sweep's schedule
taps = []
for k in range(25):
    t = first_after(crossings(w["time"], w[f"v(xdl.s{k})"], VDD / 2, True), in_r[0], in_r[0] + 1500 * PS)
    if t is None:
        fail(f"calibrate: tap {k} missing")
    taps.append(t - in_r[0])
taps = np.array(taps)
path = figures["delay0_ps"] * PS - taps[0]   # tap 0 to rck0 through selector, interpolator, div2
dout = first_after(crossings(w["time"], w["v(dout)"], VDD / 2, True), in_r[0], in_r[0] + 1500 * PS)
if dout is None:
    fail("calibrate: dline output missing")
to_out = dout - in_r[0] - taps[0]              # tap 0 to dline's output
tap_step = float(np.max(np.diff(taps)))

# ---------------- SWEEP: every code, one strobe cycle each
# The code changes once the last fall has passed every tap that the selectors' new paths
# looked at, so each node they reconnect is low or falling. div2 is reset after the fall's
# rck90. Both are placed at fixed distances before the next rise reaches the line's tap and
# div2, so every code sees the same conditions, and each code's rise starts rck0 as after a
# park. Edges overlap in the line: a code's rck0 may come after the next code's rise entered.
edges, codes, resets = [], [], [(200 * PS, 0.0)]
s = 300 * PS
windows = [(200 * PS, None)]
for k in range(CODES):
    c = k >> 3
    edges += [(s, True), (s + HALF, False)]
    if k == CODES - 1:
        break
    n = (k + 1) >> 3
    quiet = s + HALF + taps[min((n | 7) + 1, 24)] + 2 * tap_step
    rck90 = s + HALF + taps[min(c + 1, 24)] + path + tap_step
    s = max(s + 2 * HALF,
            quiet + CODE_SETTLE - taps[max(n - 1, 0)],
            rck90 + AFTER_RCK90 + RESET_WIDTH + RESET_CLEAR - taps[n] - to_out)
    change = s + taps[max(n - 1, 0)] - CODE_SETTLE
    release = s + taps[n] + to_out - RESET_CLEAR
    codes.append((change, k + 1))
    resets += [(release - RESET_WIDTH, VDD), (release, 0.0)]
    windows[-1] = (windows[-1][0], release - RESET_WIDTH)
    windows.append((release, None))
TSTOP = s + 2 * HALF + taps[24] + path + 300 * PS
w = deck("sweep", edges, codes, resets, TSTOP, False)

in_r, in_f = strobe_in(w)
if in_r.size != CODES or in_f.size != CODES:
    fail(f"sweep: {in_r.size} strobe rises for {CODES} codes")
r0 = rises(w, "rck0")
delay = np.zeros(CODES)
for k in range(CODES):
    start, end = windows[k]
    end = w["time"][-1] if end is None else end
    hits = r0[(r0 > start) & (r0 < end)]
    if hits.size != 1:
        fail(f"sweep: {hits.size} rck0 rises for code {k}")
    delay[k] = (hits[0] - in_r[k]) / PS

with open(os.path.join(RUN, "dline_delay.csv"), "w") as f:
    f.write("code,delay_ps\n")
    for k in range(CODES):
        f.write(f"{k},{delay[k]:.3f}\n")

steps = np.diff(delay)
figures["max_step_ps"] = float(np.max(steps))
figures["min_step_ps"] = float(np.min(steps))
figures["range_ps"] = float(delay[-1] - delay[0])
figures["mean_step_ps"] = figures["range_ps"] / (CODES - 1)
figures["div2_phase_err_ps"] = phase_err
figures["duty_err_ps"] = duty_err
figures["amp_first_edge_ps"] = first_edge
figures["sweep_delay0_ps"] = float(delay[0])

for name in ("max_step_ps", "min_step_ps", "range_ps", "mean_step_ps", "delay0_ps",
             "div2_phase_err_ps", "duty_err_ps", "delay0_rck90_ps", "delay0_rck180_ps",
             "delay0_rck270_ps", "amp_first_edge_ps", "sweep_delay0_ps"):
    print(f"{name} = {figures[name]:.3f}")
