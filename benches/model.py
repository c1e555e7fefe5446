"""Model bench: the controller and the core model at N = 24, 27 and 30"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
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


def fitted_params(corner, folder):
    """Fit the parameters from this run's own block runs."""
    import blocks

    path = folder / f"params_{corner}.svh"
    try:
        blocks.write_params(path, f"benches/model.py at {corner} (make blocks in the bench's own run folder)")
    except blocks.BlockError as error:
        raise BenchError(f"block runs failed: {error}") from None
    return path


def main():
    spice.behind_loop()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fit", action="store_true", help="fit the parameters here instead of reading model/")
    args = parser.parse_args()

    # Under sign-off no bench may read another's results, so the blocks are run here as well
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(signoff_dir) / "model" if signoff_dir else ROOT / "build" / "model" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    try:
        tools()
        if signoff_dir or args.fit:
            if args.corner != os.environ.get("SIGNOFF_CORNER", "tt"):
                raise BenchError(f"--fit runs the blocks at SIGNOFF_CORNER, not at {args.corner}")
            params = fitted_params(args.corner, folder)
        else:
            params = ROOT / "model" / f"params_{args.corner}.svh"
        print(f"compiling the model with {params}", flush=True)
        bench = compile_bench(folder, params)
        print(f"running {CASE}: cold start at N = 30, then stored-code starts and every ratio change", flush=True)
        text, seconds = run_case(bench, CASE)
        (folder / f"{CASE}.log").write_text(text)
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
