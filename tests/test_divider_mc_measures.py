"""Divider mismatch bench measurement tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import divider_mc  # noqa: E402

FAILS = (ValueError, TypeError)


# margin from the ring's rate to the lock edge

def test_margin_below_a_fast_divider():
    # a third of 3.6 GHz is 1.2 GHz; the divider runs 2 % fast and locks down to 7.5 % below itself
    value = divider_mc.margin(3.6e9, 1.224e9, -1, 7.5)
    assert value == pytest.approx(100 * (1 - 1.02 * 0.925), abs=1e-9)
    print(f"margin below {value:.3f} %")


def test_margin_above_a_slow_divider():
    value = divider_mc.margin(3.6e9, 1.176e9, 1, 7.5)
    assert value == pytest.approx(100 * (0.98 * 1.075 - 1), abs=1e-9)
    print(f"margin above {value:.3f} %")


def test_margin_sides_differ_for_an_offset_divider():
    below = divider_mc.margin(3.6e9, 1.224e9, -1, 7.5)
    above = divider_mc.margin(3.6e9, 1.224e9, 1, 7.5)
    assert below < above
    assert above - below == pytest.approx(2 * 2.0, abs=1e-9)


def test_margin_at_zero_offset_is_the_tracking_error():
    assert divider_mc.margin(3.6e9, 1.224e9, -1, 0.0) == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("f_ring, f_free, sign, offset", [
    (0.0, 1.2e9, 1, 5.0),
    (3.6e9, float("nan"), 1, 5.0),
    (3.6e9, float("inf"), 1, 5.0),
    (3.6e9, 1.2e9, 0, 5.0),
    (3.6e9, 1.2e9, 1, -5.0),
    (3.6e9, 1.2e9, 1, None),
])
def test_margin_rejects_garbled_input(f_ring, f_free, sign, offset):
    with pytest.raises(FAILS):
        divider_mc.margin(f_ring, f_free, sign, offset)


# side to search

def test_tight_side_follows_the_divider_rate():
    assert divider_mc.tight_side(3.6e9, 1.23e9) == -1
    assert divider_mc.tight_side(3.6e9, 1.17e9) == 1


def test_tight_side_turns_as_the_ring_passes_the_divider():
    assert divider_mc.tight_side(3.68e9, 1.23e9) == -1
    assert divider_mc.tight_side(3.70e9, 1.23e9) == 1


@pytest.mark.parametrize("f_ring, f_free", [(0.0, 1.2e9), (3.6e9, -1.0), (float("nan"), 1.2e9)])
def test_tight_side_rejects_garbled_rates(f_ring, f_free):
    with pytest.raises(FAILS):
        divider_mc.tight_side(f_ring, f_free)
