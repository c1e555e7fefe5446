"""Band and preset search tests"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import searches  # noqa: E402

GHZ = 1e9
MHZ = 1e6


def band_ring(top=3.3 * GHZ, step=50 * MHZ):
    """Ring that slows by one step a band, with a log of the bands asked for."""
    asked = []

    def frequency(band):
        asked.append(band)
        if not 0 <= band < searches.BANDS:
            raise AssertionError(f"band {band} out of range")
        return top - step * band
    return frequency, asked


def preset_ring(bottom=2.7 * GHZ, step=1 * MHZ):
    asked = []

    def frequency(code):
        asked.append(code)
        if not 0 <= code < searches.PRESETS:
            raise AssertionError(f"preset {code} out of range")
        return bottom + step * code
    return frequency, asked


# band search

@pytest.mark.parametrize("target, band", [
    (3.02 * GHZ, 6),     # 3.00 GHz lies nearer than 3.05 GHz
    (3.035 * GHZ, 5),    # 3.05 GHz lies nearer than 3.00 GHz
    (3.0 * GHZ, 6),      # exactly on band 6
    (3.29 * GHZ, 0),
    (2.57 * GHZ, 15),    # band 14 is fast, band 15 nearer and slow
])
def test_band_nearest(target, band):
    print(f"band search for {target / GHZ:.3f} GHz")
    frequency, asked = band_ring()
    assert searches.search_band(frequency, target) == band
    assert len(set(asked)) == len(asked) <= 6


def test_band_order_of_probes():
    print("band search probes from band 8 down the bits")
    frequency, asked = band_ring()
    searches.search_band(frequency, 3.02 * GHZ)
    assert asked[:4] == [8, 4, 6, 5]


def test_band_too_slow_everywhere():
    print("band search with every band slow")
    frequency, _ = band_ring(top=2.9 * GHZ)
    with pytest.raises(searches.OutOfRange, match="no band reaches"):
        searches.search_band(frequency, 3.0 * GHZ)


def test_band_too_fast_everywhere():
    print("band search with every band fast")
    frequency, _ = band_ring(top=4.0 * GHZ)
    with pytest.raises(searches.OutOfRange, match="faster"):
        searches.search_band(frequency, 3.0 * GHZ)


def test_band_slowest_just_fast():
    print("band search with the slowest band just fast")
    frequency, _ = band_ring(top=3.76 * GHZ)
    with pytest.raises(searches.OutOfRange):
        searches.search_band(frequency, 3.0 * GHZ)


# preset search

@pytest.mark.parametrize("target, code", [
    (2.7605 * GHZ, 60),
    (2.7615 * GHZ, 61),
    (2.760 * GHZ, 60),     # on target counts as not fast
    (2.8270 * GHZ, 127),   # top end, on target
    (2.7004 * GHZ, 0),     # bottom end, slow
])
def test_preset_code(target, code):
    print(f"preset search for {target / GHZ:.4f} GHz")
    frequency, asked = preset_ring()
    assert searches.search_preset(frequency, target) == code
    assert asked[0] == 64
    assert len(set(asked)) == len(asked) <= 8


def test_preset_too_slow_at_the_top():
    print("preset search with the ring slow at preset 127")
    frequency, _ = preset_ring()
    with pytest.raises(searches.OutOfRange, match="slow"):
        searches.search_preset(frequency, 2.9 * GHZ)


def test_preset_too_fast_at_the_bottom():
    print("preset search with the ring fast at preset 0")
    frequency, _ = preset_ring()
    with pytest.raises(searches.OutOfRange, match="fast"):
        searches.search_preset(frequency, 2.6 * GHZ)


# start code

def test_nearest_code_interpolates():
    print("start code between two measured codes")
    measured = {32: 2.732 * GHZ, 64: 2.764 * GHZ, 60: 2.760 * GHZ}
    assert searches.nearest_code(measured, 2.7571 * GHZ) == 57
    assert searches.nearest_code(measured, 2.7669 * GHZ) == 67
    assert searches.nearest_code(measured, 2.5 * GHZ) == 0
    assert searches.nearest_code(measured, 3.0 * GHZ) == 127


def test_nearest_code_rejects_falling_frequencies():
    print("start code from frequencies out of order")
    with pytest.raises(ValueError, match="rise"):
        searches.nearest_code({60: 2.76 * GHZ, 61: 2.75 * GHZ}, 2.755 * GHZ)
    with pytest.raises(ValueError, match="two"):
        searches.nearest_code({60: 2.76 * GHZ}, 2.755 * GHZ)


def test_drift_sign_and_size():
    print("drift of a slow and a fast ring")
    assert searches.drift(2.994 * GHZ, 30, 10e-9) == pytest.approx(20.04e-12, rel=1e-3)
    assert searches.drift(3.006 * GHZ, 30, 10e-9) == pytest.approx(-19.96e-12, rel=1e-3)


# garbled input

@pytest.mark.parametrize("value", [math.nan, math.inf, -3e9, 0.0, None, "fast"])
def test_garbled_frequency_raises(value):
    print(f"band and preset search with a ring giving {value!r}")
    with pytest.raises(ValueError):
        searches.search_band(lambda band: value, 3.0 * GHZ)
    with pytest.raises(ValueError):
        searches.search_preset(lambda code: value, 3.0 * GHZ)


@pytest.mark.parametrize("target", [0.0, -3e9, math.nan, None])
def test_garbled_target_raises(target):
    print(f"band search for target {target!r}")
    frequency, _ = band_ring()
    with pytest.raises(ValueError):
        searches.search_band(frequency, target)


def test_frequency_must_be_callable():
    print("search with no frequency function")
    with pytest.raises(ValueError):
        searches.search_band(3.0 * GHZ, 3.0 * GHZ)


# whole search on a fake ring

class FakeRing:
    """Ring alone that slows 50 MHz a band and speeds up 1 MHz a preset code."""

    base = 3.14 * GHZ

    def __init__(self, ladder_zero, ladder_step):
        self.ladder_zero, self.ladder_step = ladder_zero, ladder_step
        self.runs = 0

    def vctrl(self, code):
        return self.ladder_zero + self.ladder_step * code

    def frequency(self, band, code):
        self.runs += 1
        return self.base - 50 * MHZ * band + 1 * MHZ * (code - 64)


@pytest.fixture
def fake_ring(monkeypatch):
    monkeypatch.setattr(searches, "measure_ladder", lambda: (0.6, 0.0094))
    monkeypatch.setattr(searches, "Ring", FakeRing)
    return FakeRing


def test_find_codes(fake_ring):
    print("band, preset and start on a fake ring")
    found = searches.find(30, 10e-9)
    target = 3.0 * GHZ / searches.CORE_SPEED
    start_target = 30 / (10e-9 + searches.LOCK_DRIFT - searches.START_AIM) / searches.CORE_SPEED
    assert found["band"] == 6
    assert found["preset"] == math.floor(64 + (target - 2.84 * GHZ) / MHZ)
    assert found["start"] == round(64 + (start_target - 2.84 * GHZ) / MHZ)
    assert found["start"] < found["preset"]
    assert found["vctrl"] == pytest.approx(0.6 + 0.0094 * found["start"])
    assert found["runs"] <= 15


def test_find_fails_fast_with_no_band(fake_ring, monkeypatch):
    print("whole search with every band slow")
    monkeypatch.setattr(FakeRing, "base", 2.70 * GHZ)
    top = (2.70 + 0.063) * GHZ * searches.CORE_SPEED / GHZ
    with pytest.raises(searches.OutOfRange, match=f"tops out at {top:.4f} GHz at preset 127"):
        searches.find(30, 10e-9)
