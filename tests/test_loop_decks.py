"""The settling run's deck sets trtol to 3, where its XSPICE devices would make ngspice use 1; the transistor deck keeps ngspice's default."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import searches  # noqa: E402

CODES = dict(loop.PRESETS["tt"], band=6, preset=searches.MIDPOINT, vctrl=1.25)


def control(text):
    return text.split(".control", 1)[1]


def test_settling_deck_sets_trtol_before_its_transient(tmp_path):
    text = control(loop.settling_deck(CODES, tmp_path, {"osc_fa": 3e9}))
    assert "set xtrtol=3" in text
    assert text.index("set xtrtol=3") < text.index("\ntran ")


def test_transistor_deck_leaves_trtol(tmp_path):
    search = dict(target=3e9, start_target=3e9)
    assert "xtrtol" not in loop.transistor_deck(CODES, tmp_path, search)
