"""Counter deck measurement tests"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import counter  # noqa: E402
import spice  # noqa: E402

RELEASE_CYCLES = 6.6
DELAY = 100e-12


def stand_in_deck(ratio, counts, first, widths=None, held=False):
    """The counter deck's sources and measures, with the counter replaced by a pulse of known counts.

    The clock is the deck's own source, whose rising edges cross half the supply at whole periods.
    """
    n = 8 + ratio
    period = 1 / (n * 1e8)
    edge = int(RELEASE_CYCLES) + 1
    rises = [(edge + first - 1) * period + DELAY]
    for count in counts:
        rises.append(rises[-1] + count * period)
    widths = widths or [1] * len(rises)

    points = [(0.0, 0.0)]
    if held:
        points += [(2 * period, 0.0), (2 * period + 20e-12, 1.2), (3 * period, 1.2), (3 * period + 20e-12, 0.0)]
    for rise, width in zip(rises, widths):
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, 1.2)]
        points += [(rise + width * period - 10e-12, 1.2), (rise + width * period + 10e-12, 0.0)]
    pwl = " ".join(f"{t:.6e} {v}" for t, v in points)

    keep = []
    for line in counter.DECK.read_text().splitlines():
        if re.match(r"(?i)(\.lib|\.include|x|\+|vreset|vswallow)", line):
            continue
        line = re.sub(r"^\.param ratio=\S+$", f".param ratio={ratio}", line)
        keep.append(line)
    text = "\n".join(keep)
    text = text.replace("bsrc src 0", "bsrc clk 0")
    text = text.replace(".end\n", "") if text.endswith(".end\n") else re.sub(r"(?m)^\.end\s*$", "", text)
    return text + f"\nvpulse pulse 0 pwl({pwl})\n.end\n"


def run(tmp_path, **case):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "counter.spice"
    deck.write_text(stand_in_deck(**case))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return counter.measures(proc.stdout + proc.stderr)


def test_right_counts_give_no_error(tmp_path):
    found = run(tmp_path, ratio=1, counts=[9, 9, 9, 9, 8, 9], first=9)
    assert [found[f"count{k}"] for k in range(1, 7)] == [9, 9, 9, 9, 8, 9]
    assert found["first_count"] == 9
    assert found["width"] == pytest.approx(1.0, abs=0.05)
    assert (found["modulus_error"], found["swallow_error"], found["reset_error"]) == (0, 0, 0)


def test_counting_eight_at_ratio_one_is_caught(tmp_path):
    found = run(tmp_path, ratio=1, counts=[8, 8, 8, 8, 8, 8], first=9)
    assert found["modulus_error"] == 1
    assert found["swallow_error"] == 0


def test_half_the_modulus_is_caught(tmp_path):
    assert run(tmp_path, ratio=0, counts=[4, 4, 4, 4, 3, 4], first=8)["modulus_error"] == 4


def test_twice_the_modulus_fails_the_run(tmp_path):
    # the seventh pulse falls after the run's end, so its measure fails
    with pytest.raises(spice.SimulationError):
        run(tmp_path, ratio=0, counts=[16, 16, 16, 16, 15, 16], first=8)


@pytest.mark.parametrize("bad", [0, 5])
def test_one_wrong_count_is_caught_first_or_last(tmp_path, bad):
    counts = [10, 10, 10, 10, 9, 10]
    counts[bad] = 11
    found = run(tmp_path, ratio=2, counts=counts, first=10)
    assert found["modulus_error"] == 1


def test_missing_swallow_is_caught(tmp_path):
    found = run(tmp_path, ratio=2, counts=[10] * 6, first=10)
    assert (found["modulus_error"], found["swallow_error"]) == (0, 1)


def test_counts_come_from_rising_edges(tmp_path):
    found = run(tmp_path, ratio=0, counts=[8, 8, 8, 8, 7, 8], first=8, widths=[1, 3, 1, 2, 1, 1, 1])
    assert (found["modulus_error"], found["swallow_error"], found["reset_error"]) == (0, 0, 0)


def test_late_first_count_is_caught(tmp_path):
    assert run(tmp_path, ratio=1, counts=[9, 9, 9, 9, 8, 9], first=10)["reset_error"] == 1


def test_pulse_while_held_is_caught(tmp_path):
    found = run(tmp_path, ratio=1, counts=[9, 9, 9, 9, 8, 9], first=9, held=True)
    assert found["reset_error"] >= 1


def test_wide_pulse_is_caught(tmp_path):
    assert run(tmp_path, ratio=1, counts=[9, 9, 9, 9, 8, 9], first=9, widths=[2] + [1] * 6)["reset_error"] == 1


def test_missing_or_garbled_figure_fails():
    good = "\n".join(f"{name} = 1.0" for name in counter.FIGURES + counter.COUNTS)
    assert counter.measures(good)["modulus_error"] == 1.0
    with pytest.raises(spice.SimulationError):
        counter.measures(good.replace("swallow_error = 1.0", ""))
    with pytest.raises(spice.SimulationError):
        counter.measures(good.replace("reset_error = 1.0", "reset_error = failed"))
