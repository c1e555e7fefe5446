"""Band search tests"""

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


# garbled input

@pytest.mark.parametrize("value", [math.nan, math.inf, -3e9, 0.0, None, "fast"])
def test_garbled_frequency_raises(value):
    print(f"band search with a ring giving {value!r}")
    with pytest.raises(ValueError):
        searches.search_band(lambda band: value, 3.0 * GHZ)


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
