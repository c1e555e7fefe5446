"""Logic bench: the controller around the core model, and the reset test"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "nipsy_ctrl.sv"
MODEL = ROOT / "model" / "nipsy_model.sv"
BENCH = ROOT / "tb" / "nipsy_tb.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
CASE_TIMEOUT = 600
FLAG_CASE = "too_slow"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BenchError(Exception):
    pass


# Parsing

def figures(text):
    """Every 'name = value' line of a run's output; a value that is not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"garbled figure line {line.strip()!r}") from None
        if number != number:
            raise BenchError(f"figure {name} is NaN")
        if name in found:
            raise BenchError(f"figure {name} printed twice")
        found[name] = number
    return found


def require(found, name, integer=False, low=None, high=None):
    if name not in found:
        raise BenchError(f"no {name} line in the output")
    value = found[name]
    if integer and value != int(value):
        raise BenchError(f"{name} = {value} is not a whole number")
    if low is not None and value < low or high is not None and value > high:
        raise BenchError(f"{name} = {value} lies outside {low} to {high}")
    return int(value) if integer else value


def parse_case(name, text):
    """Figures of one testbench case, which must have started and finished."""
    if f"case {name}" not in text.splitlines():
        raise BenchError(f"case {name} did not start")
    found = figures(text)
    require(found, "failures", integer=True, low=0)
    require(found, "checks", integer=True, low=1)
    return found


def summarise(outputs):
    """Total failures and the cal_fail flag from every case's output, keyed by case name."""
    if FLAG_CASE not in outputs:
        raise BenchError(f"case {FLAG_CASE} was not run")
    total = 0
    failing = []
    flagged = None
    for name, text in outputs.items():
        found = parse_case(name, text)
        total += int(found["failures"])
        if found["failures"]:
            failing.append(name)
        if name == FLAG_CASE:
            flagged = require(found, "cal_fail_flagged", integer=True, low=0, high=1)
    return dict(failures=total, cal_fail_flagged=flagged, failing=failing)


def parse_reset(text):
    found = figures(text)
    require(found, "samples", integer=True, low=1)
    return require(found, "reset_unknown_outputs", integer=True, low=0)


def parse_cases(text):
    names = [line.split()[1] for line in text.splitlines() if line.startswith("case ") and len(line.split()) == 2]
    if not names:
        raise BenchError("the testbench lists no cases")
    return names


# Simulation

def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")


def run(command, timeout=CASE_TIMEOUT):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))} ran over {timeout} s") from None
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def compile_bench(folder, params="params_tt.svh"):
    """Compile the testbench with the controller and the model; returns the vvp file.

    params is a file name in model/ or a path to a parameter file elsewhere.
    """
    folder.mkdir(parents=True, exist_ok=True)
    params = ROOT / "model" / params
    if not params.is_file():
        raise BenchError(f"{params} does not exist")
    output = folder / "nipsy_tb.vvp"
    run(["iverilog", "-g2012", f'-DNIPSY_PARAMS="{params.name}"', "-I", str(params.parent), "-o", str(output),
         str(MODEL), str(BENCH), str(CONTROLLER)])
    return output


def run_case(vvp_file, name):
    begun = time.time()
    text = run(["vvp", "-n", str(vvp_file), f"+case={name}"])
    return text, time.time() - begun


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1), help="simulations at once")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()

    try:
        tools()
        folder = ROOT / "build" / "logic"
        print("compiling the testbench and the reset test", flush=True)
        bench = compile_bench(folder)
        reset = folder / "reset_test.vvp"
        run(["iverilog", "-g2012", "-o", str(reset), str(RESET_TEST), str(CONTROLLER)])

        names = parse_cases(run(["vvp", "-n", str(bench), "+list"]))
        if args.case:
            unknown = set(args.case) - set(names)
            if unknown:
                raise BenchError(f"no such case: {', '.join(sorted(unknown))}")
            names = [n for n in names if n in args.case] + ([FLAG_CASE] if FLAG_CASE not in args.case else [])

        # one vvp process per case, each single-threaded
        outputs = {}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {name: pool.submit(run_case, bench, name) for name in names}
            for name, future in futures.items():
                text, seconds = future.result()
                (folder / f"{name}.log").write_text(text)
                found = parse_case(name, text)
                print(f"case {name}: {int(found['failures'])} of {int(found['checks'])} checks failed ({seconds:.1f} s)",
                      flush=True)
                for line in text.splitlines():
                    if line.startswith("FAIL"):
                        print(f"  {line}", flush=True)
                outputs[name] = text

        print("running the reset test", flush=True)
        reset_text = run(["vvp", "-n", str(reset)])
        (folder / "reset_test.log").write_text(reset_text)
        unknown_outputs = parse_reset(reset_text)
        summary = summarise(outputs)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    if summary["failing"]:
        print(f"failing cases: {', '.join(summary['failing'])}")
    print(f"failures = {summary['failures']}")
    print(f"cal_fail_flagged = {summary['cal_fail_flagged']}")
    print(f"reset_unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
