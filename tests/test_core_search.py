"""Tests of the searches that the loop deck runs on the core in its warm-up"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import core_search  # noqa: E402
import loop  # noqa: E402

GHZ = 1e9
V_MID = 1.2055
TARGET = 3.0 * GHZ
START = 2.9933 * GHZ


def ring(band, vctrl, top=3.3 * GHZ, step=50 * 1e6, kv=0.25 * GHZ):
    """A ring that slows 50 MHz a band and speeds up 250 MHz a volt."""
    return top - step * band + kv * (vctrl - V_MID)


def printout(frequency=ring, target=TARGET, start=START, tamper=None):
    """What the deck's control lines print for a ring, made step by step as they make it."""
    lines, band = [], 0
    for index, bit in enumerate((8, 4, 2, 1)):
        f = frequency(band + bit, V_MID)
        lines.append(f"search: band trial {index} at {band + bit}: {f:.6e} Hz")
        if f > target:
            band += bit
    f_band = frequency(band, V_MID)
    lines.append(f"search: band trial 4 at {band}: {f_band:.6e} Hz")
    out = (f_band > target and band == 15) or (f_band <= target and band == 0)
    neighbour = band if out else (band + 1 if f_band > target else band - 1)
    f_next = frequency(neighbour, V_MID)
    lines.append(f"search: band trial 5 at {neighbour}: {f_next:.6e} Hz")
    if abs(f_next - target) < abs(f_band - target):
        band, f_band = neighbour, f_next
    lines += [f"search: band = {band}", f"search: out_of_range = {int(out)}"]
    if not out:
        v1 = V_MID + (-0.2 if f_band > start else 0.2)
        f1 = frequency(band, v1)
        lines.append(f"search: vctrl trial 0 at {v1:.6f}: {f1:.6e} Hz")
        v2 = core_search.secant(v1, f1, V_MID, f_band, start)
        f2 = frequency(band, v2)
        lines.append(f"search: vctrl trial 1 at {v2:.6f}: {f2:.6e} Hz")
        v3 = core_search.secant(v1, f1, v2, f2, start)
        lines.append(f"search: vctrl = {v3:.6f}")
    text = "\n".join(lines) + "\n"
    return tamper(text) if tamper else text


# the deck's lines

def test_searches_end_before_the_probe_edge():
    print("the searches' schedule against the warm-up")
    assert core_search.end_time() < loop.WARMUP - loop.PROBE
    assert core_search.SEARCH_START + core_search.TRIALS * core_search.BAND_TRIAL < core_search.end_time()


def test_control_lines_alter_every_band_bit_and_vpre():
    print("control lines of the searches")
    text = "\n".join(core_search.control_lines(TARGET, START, V_MID, 1.2))
    for bit in range(4):
        assert f"alter vband{bit}_reg $&band_bit" in text
    assert "alter vpre $&v3" in text
    assert text.count("meas tran edge_a") == core_search.TRIALS + 2
    assert f"let target = {TARGET:.6e}" in text


# the choices made again

def test_choices_of_a_linear_ring():
    print("searches on a ring of 50 MHz a band and 250 MHz a volt")
    found = core_search.choices(printout(), TARGET, START, V_MID)
    assert found["band"] == 6                     # 3.000 GHz at the midpoint
    assert found["vctrl"] == pytest.approx(V_MID + (START - TARGET) / (0.25 * GHZ), abs=1e-5)
    assert len(found["trials"]) == 6


@pytest.mark.parametrize("top, band", [(3.32 * GHZ, 6), (3.335 * GHZ, 7)])
def test_choices_keep_the_nearer_band(top, band):
    print(f"band choice with the top band at {top / GHZ:.3f} GHz")
    frequency = lambda b, v: ring(b, v, top=top)  # noqa: E731
    found = core_search.choices(printout(frequency), TARGET, START, V_MID)
    assert found["band"] == band


def test_every_band_slow_is_out_of_range():
    print("a ring slow of the target in every band")
    frequency = lambda b, v: ring(b, v, top=2.9 * GHZ)  # noqa: E731
    found = core_search.choices(printout(frequency), TARGET, START, V_MID)
    assert found["band"] == 0 and found["vctrl"] is None


def test_every_band_fast_is_out_of_range():
    print("a ring fast of the target in every band")
    frequency = lambda b, v: ring(b, v, top=4.0 * GHZ)  # noqa: E731
    found = core_search.choices(printout(frequency), TARGET, START, V_MID)
    assert found["band"] == 15 and found["vctrl"] is None


def test_a_band_the_search_would_not_choose_fails():
    print("a printout whose chosen band differs from its trials")
    text = printout(tamper=lambda s: s.replace("search: band = 6", "search: band = 7"))
    with pytest.raises(core_search.SearchError, match="search_band"):
        core_search.choices(text, TARGET, START, V_MID)


def test_a_vctrl_off_the_secant_fails():
    print("a printout whose start vctrl is off the secant")
    good = core_search.choices(printout(), TARGET, START, V_MID)["vctrl"]
    text = printout(tamper=lambda s: s.replace(f"search: vctrl = {good:.6f}", f"search: vctrl = {good + 0.01:.6f}"))
    with pytest.raises(core_search.SearchError, match="secant"):
        core_search.choices(text, TARGET, START, V_MID)


def test_a_wrong_out_of_range_flag_fails():
    print("a printout that calls an in-range search out of range")
    text = printout(tamper=lambda s: s.replace("out_of_range = 0", "out_of_range = 1"))
    with pytest.raises(core_search.SearchError, match="out_of_range"):
        core_search.choices(text, TARGET, START, V_MID)


@pytest.mark.parametrize("tamper", [
    lambda s: s.replace("search: band = 6\n", ""),
    lambda s: s.replace("search: band trial 3", "search: band trial 4"),
    lambda s: "\n".join(line for line in s.splitlines() if "trial 5" not in line),
    lambda s: s.replace("search: vctrl = ", "search: vctrl = x"),
    lambda s: s.replace(" Hz", "x Hz", 1),
    lambda s: s.replace("trial 2 at 6: ", "trial 2 at 6: nan Hz\nignored ", 1),
    lambda s: "\n".join(line for line in s.splitlines() if "vctrl trial 1" not in line),
    lambda s: "",
])
def test_missing_or_garbled_lines_fail(tamper):
    print("a missing or garbled line of the searches")
    with pytest.raises(core_search.SearchError):
        core_search.choices(printout(tamper=tamper), TARGET, START, V_MID)


def test_a_trial_with_no_edges_fails():
    print("a trial that timed no clk_out edges")
    text = printout(tamper=lambda s: s.replace("search: band trial 2 at 6: ", "search: band trial 2 at 6: -1 Hz\nx "))
    with pytest.raises(core_search.SearchError):
        core_search.choices(text, TARGET, START, V_MID)


# secant

def test_secant_meets_the_target_on_a_line():
    print("secant through two points of a known line")
    assert core_search.secant(1.0, 2.9 * GHZ, 1.4, 3.0 * GHZ, 2.95 * GHZ) == pytest.approx(1.2)
    assert core_search.secant(1.4, 3.0 * GHZ, 1.0, 2.9 * GHZ, 2.95 * GHZ) == pytest.approx(1.2)


def test_secant_stays_on_the_ladder():
    print("secant beyond the ladder's span")
    assert core_search.secant(1.0, 2.9 * GHZ, 1.4, 3.0 * GHZ, 3.5 * GHZ) == core_search.V_HIGH
    assert core_search.secant(1.0, 2.9 * GHZ, 1.4, 3.0 * GHZ, 2.0 * GHZ) == core_search.V_LOW


def test_secant_of_equal_frequencies_fails():
    print("secant of two equal frequencies")
    with pytest.raises(core_search.SearchError):
        core_search.secant(1.0, 2.9 * GHZ, 1.4, 2.9 * GHZ, 2.95 * GHZ)
