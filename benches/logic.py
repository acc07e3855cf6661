#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from spice import BenchError, fail, figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_tt" / "params.txt"

MODEL = ["hs_model_pkg", "hs_channel", "hs_tx_model", "hs_dram_model", "hs_strobe_model", "hs_vref_model",
         "hs_slicer_model", "hs_slice_model"]
RTL = ["hs_ctrl", "hs_regs", "hs_idle", "hs_train", "hs_track", "hs_rx_fifo", "hs_deser", "hs_prbs7_chk"]
BENCH_SOURCES = ([ROOT / "model" / f"{name}.sv" for name in MODEL] + [ROOT / "rtl" / f"{name}.sv" for name in RTL]
                 + [ROOT / "tb" / "hs_ctrl_assert.sv", ROOT / "tb" / "logic_bench.sv"])
RTL_SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
# hs_ctrl on the ideal slice: eyes with known edges in delay codes, for the window, tracking and register cases
STUB_SOURCES = [ROOT / "tb" / "tb_ctrl.sv", ROOT / "tb" / "slice_stub.sv", ROOT / "tb" / "hs_ctrl_assert.sv"] + RTL_SOURCES
STUB_RUNS = {"stub": [], "stub_offsets": ["+offset_seed=3"]}
STUB_COUNTS = ("checks", "failures", "cases")
RESET_SOURCES = [ROOT / "tb" / "tb_reset.sv"] + [ROOT / "rtl" / f"{name}.sv" for name in RTL]

# runs of the bench binary: the DRAM answering, and the DRAM mute
RUNS = {"answering": [], "mute": ["+dram_mute=1"]}
COUNTS = ("checks", "assertion_failures", "failures", "cases")


def read_counts(text, names):
    """Each name must appear on exactly one `name = integer` line."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines of {name}, one expected")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"{name} = {found[0]} is not a count")
        counts[name] = int(found[0])
    return counts


def command(arguments, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run([str(part) for part in arguments], cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode, Path(log).read_text(errors="replace")


def verilate(folder, top, sources, optimise, what):
    """Builds top in its own folder of the run and removes the precompiled headers after the build."""
    log = folder / f"verilator_{top}.log"
    objects = folder / f"obj_{top}"
    code, _ = command(["verilator", "--binary", "--timing", "--assert", "--no-sched-zero-delay", "--build-jobs", "1",
                       "-MAKEFLAGS", optimise, f"-I{ROOT / 'tb'}", "--top-module", top, "-Mdir", objects, "-o", top,
                       *sources], log, ROOT)
    binary = objects / top
    if code != 0 or not binary.exists():
        raise BenchError(f"Verilator build of the {what} failed: see {log}")
    for header in objects.glob("*.gch"):
        header.unlink()
    return binary


def build_bench(folder):
    # The model's C++ is large: without optimisation the build takes 41 s and the runs 19 s,
    # against 91 s and 4 s at Verilator's default -Os.
    return verilate(folder, "logic_bench", BENCH_SOURCES, "OPT_FAST=-O0", "logic bench")


def build_stub_bench(folder):
    return verilate(folder, "tb_ctrl", STUB_SOURCES, "OPT_FAST=-O0 OPT_GLOBAL=-O0", "ideal-slice bench")


def run_stub_bench(binary, folder):
    """Every run's counts, summed; a run that stops with no failure counted is a bench failure."""
    total = dict.fromkeys(STUB_COUNTS, 0)
    for name, plusargs in STUB_RUNS.items():
        log = folder / f"bench_{name}.log"
        code, text = command([binary, *plusargs], log, folder)
        counts = read_counts(text, STUB_COUNTS)
        if code != 0 and counts["failures"] == 0:
            raise BenchError(f"ideal-slice bench run {name} exited {code} with no failure counted: see {log}")
        for line in text.splitlines():
            if line.startswith(("case ", "FAIL")):
                print(f"{name}: {line}", flush=True)
        for key in STUB_COUNTS:
            total[key] += counts[key]
    return total


def run_bench(binary, folder, params, trace=None):
    total = dict.fromkeys(COUNTS, 0)
    for name, plusargs in RUNS.items():
        log = folder / f"bench_{name}.log"
        code, text = command([binary, f"+params={params}", *plusargs, *(["+trace"] if trace else [])], log, folder)
        if trace and name == "answering":
            write_trace(trace, text, params)
        counts = read_counts(text, COUNTS)
        if code != 0:
            raise BenchError(f"logic bench run {name} exited {code}: see {log}")
        for line in text.splitlines():
            if line.startswith(("case ", "FAIL", "ASSERTION", "  ")):
                print(f"{name}: {line}", flush=True)
        for key in COUNTS:
            total[key] += counts[key]
    return total


def write_trace(path, text, params):
    lines = [line for line in text.splitlines() if line.startswith("trace ")]
    if not any(line.startswith("trace case=1 done") for line in lines):
        raise BenchError("no training result in the trace of case 1")
    header = [f"# written by benches/logic.py with LOGIC_TRACE set (make training-trace): logic bench, DRAM answering, model",
              f"# model parameters: {params.relative_to(ROOT) if params.is_relative_to(ROOT) else params}",
              "# step 1 sweeps the delay code, step 2 the word slip, step 3 the Vref code; pass is every DQ passing"]
    Path(path).write_text("\n".join(header + lines) + "\n")


def reset_test(folder):
    program = folder / "tb_reset.vvp"
    code, text = command(["iverilog", "-g2012", "-Wno-timescale", "-o", program, "-s", "tb_reset", *RESET_SOURCES],
                         folder / "iverilog.log", ROOT)
    if code != 0:
        raise BenchError(f"Icarus build of the reset test failed: see {folder / 'iverilog.log'}")
    code, text = command(["vvp", "-n", program], folder / "reset.log", folder)
    unknowns = read_counts(text, ["reset_unknowns"])["reset_unknowns"]
    if unknowns == 0 and code != 0:
        raise BenchError(f"reset test exited {code} with no unknown output: see {folder / 'reset.log'}")
    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(f"reset: {line}", flush=True)
    return unknowns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    args = parser.parse_args()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR unset: run under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = args.params.resolve()
    if not params.is_file():
        raise BenchError(f"model parameter file {params} missing")

    unknowns = reset_test(folder)
    trace = os.environ.get("LOGIC_TRACE")
    total = run_bench(build_bench(folder), folder, params, Path(trace).resolve() if trace else None)
    stub = run_stub_bench(build_stub_bench(folder), folder)
    print(f"model bench checks: {total['checks']}, of which assertion failures: {total['assertion_failures']}",
          flush=True)
    print(f"ideal-slice bench checks: {stub['checks']}, failures: {stub['failures']}", flush=True)
    figure("failures", total["failures"] + stub["failures"])
    figure("cases", total["cases"] + stub["cases"])
    figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        fail(error)
