"""Model bench: the controller and the core model at N = 24, 27 and 30"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic import ROOT, BenchError, compile_bench, figures, parse_case, require, run_case, tools  # noqa: E402

CASE = "lock_times"


def parse_model(text):
    """Lock figures of the model run; every one must be there."""
    found = parse_case(CASE, text)
    return dict(
        failures=int(found["failures"]),
        ratios_locked=require(found, "ratios_locked", integer=True, low=0, high=3),
        lock_time_start_us=require(found, "lock_time_start_us", low=0),
        lock_time_change_us=require(found, "lock_time_change_us", low=0),
    )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()

    try:
        tools()
        params = f"params_{args.corner}.svh"
        print(f"compiling the model with model/{params}", flush=True)
        bench = compile_bench(ROOT / "build" / "model" / args.corner, params)
        print(f"running {CASE}: cold start at N = 30, then stored-code starts and every ratio change", flush=True)
        text, seconds = run_case(bench, CASE)
        (ROOT / "build" / "model" / args.corner / f"{CASE}.log").write_text(text)
        result = parse_model(text)
    except BenchError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        return 1

    print(f"{CASE}: {result['failures']} checks failed ({seconds:.1f} s)")
    print(f"ratios_locked = {result['ratios_locked']}")
    print(f"lock_time_start_us = {result['lock_time_start_us']:.3f}")
    print(f"lock_time_change_us = {result['lock_time_change_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
