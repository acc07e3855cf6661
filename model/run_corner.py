#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lib.model as model  # noqa: E402
from lib.spice import BenchError, corner, fail, figure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--characterise-only", action="store_true")
    args = parser.parse_args()
    env = corner()
    params = model.characterise(env, env["dir"] / "model", args.threads)
    if args.characterise_only:
        return
    result = model.run(env, env["dir"] / "model", params)
    for name, value in result["figures"].items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        fail(error)
